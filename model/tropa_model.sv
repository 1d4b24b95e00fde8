// Each range follows the Rapp law and the rails a power law in the output amplitude:
//
//   p_lin  = G p_in                                  (mW)
//   p_out  = p_lin / (1 + (p_lin / P_sat)^s)^(1/s)
//   phase  = PHI_sat u / (1 + u),  u = p_lin / P_sat
//   v_out  = sqrt(2 (50 ohm) p_out)
//   i_rail = I_q + K v_out^N                         (v_out in V)
//
// The ramp code scales the output power of either range in dB:
//
//   rf_out(code) = rf_out + R(code),  R(15) = 0
//
// R is fitted on the high range at the P1dB drive at the codes whose bits are set in RAMP_FITTED,
// and runs linearly in the code between them. The phase and the rail currents keep the full code's
// laws at every code. The code is the number of tropa_ctrl's level lines that are high.
//
// rf_in and rf_out are the available drive and the output power in dBm. Off, and for SETTLE_NS
// after bias_en rises, the output is the drive times the isolation. An unknown control output
// gives nan on every real output. i_vdd counts the 50 uA reference, which the benches draw from
// vdd. The defaults are the model bench's fit at tt.
//
// The model is the amplifier into 50 ohm. The drain over-voltage protection (tropa_ovp) is outside
// it: it acts only where a mismatched load lifts the drain peak past its threshold, and into 50 ohm
// it takes under 0.5 uA from the driver's reference; its own quiescent current flows in the rails
// that the model bench fits.
`timescale 1ns / 1ps

module tropa_model #(
    // high range: small-signal gain, saturated output power, Rapp smoothness, AM-PM at saturation
    parameter real GAIN_HIGH_DB = 22.8663,
    parameter real PSAT_HIGH_DBM = 14.6209,
    parameter real SMOOTH_HIGH = 2.57923,
    parameter real PHASE_HIGH_DEG = 7.46069,
    // low range: cells 0 to 7 only
    parameter real GAIN_LOW_DB = 17.3406,
    parameter real PSAT_LOW_DBM = 8.59118,
    parameter real SMOOTH_LOW = 2.26325,
    parameter real PHASE_LOW_DEG = 7.52933,
    // rail currents: quiescent, A, and growth K (v_out / 1 V)^N, A
    parameter real IQ_VDD_HIGH = 0.00484967,
    parameter real K_VDD_HIGH = 3.42042e-06,
    parameter real N_VDD_HIGH = 3.0,
    parameter real IQ_VDD_PA_HIGH = 0.00658073,
    parameter real K_VDD_PA_HIGH = 0.00604715,
    parameter real N_VDD_PA_HIGH = 1.70595,
    parameter real IQ_VDD_LOW = 0.00486587,
    parameter real K_VDD_LOW = -1.28432e-05,
    parameter real N_VDD_LOW = 0.5,
    parameter real IQ_VDD_PA_LOW = 0.00338224,
    parameter real K_VDD_PA_LOW = 0.00907384,
    parameter real N_VDD_PA_LOW = 1.58135,
    // ramp: fitted codes (bit k for code k, 0 and 15 always) and the output at each against code 15, dB
    parameter integer RAMP_FITTED = 'h8927,
    parameter real RAMP_DB_0 = -47.8742,
    parameter real RAMP_DB_1 = -21.4289,
    parameter real RAMP_DB_2 = -19.9166,
    parameter real RAMP_DB_3 = 0.0,
    parameter real RAMP_DB_4 = 0.0,
    parameter real RAMP_DB_5 = -15.4472,
    parameter real RAMP_DB_6 = 0.0,
    parameter real RAMP_DB_7 = 0.0,
    parameter real RAMP_DB_8 = -11.0007,
    parameter real RAMP_DB_9 = 0.0,
    parameter real RAMP_DB_10 = 0.0,
    parameter real RAMP_DB_11 = -6.69197,
    parameter real RAMP_DB_12 = 0.0,
    parameter real RAMP_DB_13 = 0.0,
    parameter real RAMP_DB_14 = 0.0,
    // off: the gain from rf_in to rf_out and the rail currents
    parameter real ISOLATION_DB = -40.27,
    parameter real IOFF_VDD = 4.90381e-08,
    parameter real IOFF_VDD_PA = 8.17614e-06,
    // bias settling after bias_en, ns: the guaranteed bound, not a fit
    parameter real SETTLE_NS = 1000.0,
    // supplies below these levels leave the amplifier unpowered, V
    parameter real VDD_ON = 1.0,
    parameter real VDD_PA_ON = 2.0
) (
    input  real  rf_in,
    output real  rf_out,
    output real  rf_out_phase,
    input  real  vdd_pa,
    input  real  vdd,
    input  real  iref,
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic range_lo,
    input  logic [1:0] pwr,
    output real  i_vdd,
    output real  i_vdd_pa
);

    localparam real LOAD_OHM = 50.0;
    localparam integer TOP_CODE = 15;

    logic bias_en, bias_en_n, high_en, high_en_n;
    logic [14:0] level, level_n;

    tropa_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .range_lo(range_lo),
        .bias_en(bias_en), .bias_en_n(bias_en_n), .high_en(high_en), .high_en_n(high_en_n),
        .pwr(pwr), .level(level), .level_n(level_n)
    );

    // the bias settles SETTLE_NS after bias_en rises; a fall in between cancels the wait
    integer turn_on = 0;
    integer settled_turn = -1;
    always @(posedge bias_en) begin
        turn_on = turn_on + 1;
        settled_turn <= #(SETTLE_NS) turn_on;
    end
    wire settled = (bias_en === 1'b1) && (settled_turn == turn_on);

    initial begin
        if (RAMP_FITTED[0] !== 1'b1 || RAMP_FITTED[TOP_CODE] !== 1'b1)
            $error("RAMP_FITTED %h must hold codes 0 and %0d", RAMP_FITTED, TOP_CODE);
    end

    // the code, or -1 when level is unknown or no thermometer
    integer code;
    always_comb begin
        code = $isunknown(level) ? -1 : $countones(level);
        if (code >= 0 && level !== 15'((1 << code) - 1)) code = -1;
    end

    function automatic real fitted_db(input integer at);
        case (at)
            0: return RAMP_DB_0;
            1: return RAMP_DB_1;
            2: return RAMP_DB_2;
            3: return RAMP_DB_3;
            4: return RAMP_DB_4;
            5: return RAMP_DB_5;
            6: return RAMP_DB_6;
            7: return RAMP_DB_7;
            8: return RAMP_DB_8;
            9: return RAMP_DB_9;
            10: return RAMP_DB_10;
            11: return RAMP_DB_11;
            12: return RAMP_DB_12;
            13: return RAMP_DB_13;
            14: return RAMP_DB_14;
            default: return 0.0;
        endcase
    endfunction

    // R(code), linear between the fitted codes on either side
    function automatic real ramp_db(input integer at);
        integer lower, upper;
        lower = at;
        upper = at;
        while (!RAMP_FITTED[lower]) lower = lower - 1;
        while (!RAMP_FITTED[upper]) upper = upper + 1;
        if (lower == upper) return fitted_db(at);
        return fitted_db(lower) + (fitted_db(upper) - fitted_db(lower)) * (at - lower) / (upper - lower);
    endfunction

    function automatic real db_to_lin(input real db);
        return 10.0 ** (db / 10.0);
    endfunction

    function automatic real lin_to_db(input real lin);
        return 10.0 * $log10(lin);
    endfunction

    // Rapp compression in the power domain, in mW
    function automatic real rapp(input real p_lin, input real p_sat, input real smooth);
        return p_lin / ((1.0 + (p_lin / p_sat) ** smooth) ** (1.0 / smooth));
    endfunction

    // output amplitude on the 50 ohm load, V, from power in mW
    function automatic real amplitude(input real p_mw);
        return $sqrt(2.0 * LOAD_OHM * p_mw * 1.0e-3);
    endfunction

    real p_lin, p_sat, p_out, u, v_out;
    real gain_db, saturation_dbm, smooth, phase_deg;
    real quiescent_vdd, growth_vdd, power_vdd, quiescent_vdd_pa, growth_vdd_pa, power_vdd_pa;
    real unknown;

    always_comb begin
        unknown = 0.0 / 0.0;
        if (vdd < VDD_ON || vdd_pa < VDD_PA_ON) begin
            rf_out = rf_in + ISOLATION_DB;
            rf_out_phase = 0.0;
            i_vdd = 0.0;
            i_vdd_pa = 0.0;
        end else if ($isunknown(bias_en) || (settled && ($isunknown(high_en) || code < 0))) begin
            rf_out = unknown;
            rf_out_phase = unknown;
            i_vdd = unknown;
            i_vdd_pa = unknown;
        end else if (!settled) begin
            rf_out = rf_in + ISOLATION_DB;
            rf_out_phase = 0.0;
            i_vdd = IOFF_VDD;
            i_vdd_pa = IOFF_VDD_PA;
        end else begin
            if (high_en) begin
                gain_db = GAIN_HIGH_DB;
                saturation_dbm = PSAT_HIGH_DBM;
                smooth = SMOOTH_HIGH;
                phase_deg = PHASE_HIGH_DEG;
                quiescent_vdd = IQ_VDD_HIGH;
                growth_vdd = K_VDD_HIGH;
                power_vdd = N_VDD_HIGH;
                quiescent_vdd_pa = IQ_VDD_PA_HIGH;
                growth_vdd_pa = K_VDD_PA_HIGH;
                power_vdd_pa = N_VDD_PA_HIGH;
            end else begin
                gain_db = GAIN_LOW_DB;
                saturation_dbm = PSAT_LOW_DBM;
                smooth = SMOOTH_LOW;
                phase_deg = PHASE_LOW_DEG;
                quiescent_vdd = IQ_VDD_LOW;
                growth_vdd = K_VDD_LOW;
                power_vdd = N_VDD_LOW;
                quiescent_vdd_pa = IQ_VDD_PA_LOW;
                growth_vdd_pa = K_VDD_PA_LOW;
                power_vdd_pa = N_VDD_PA_LOW;
            end

            p_lin = db_to_lin(rf_in + gain_db);
            p_sat = db_to_lin(saturation_dbm);
            p_out = rapp(p_lin, p_sat, smooth);
            u = p_lin / p_sat;
            v_out = amplitude(p_out);
            rf_out = lin_to_db(p_out) + ramp_db(code);
            rf_out_phase = phase_deg * u / (1.0 + u);
            i_vdd = quiescent_vdd + growth_vdd * v_out ** power_vdd;
            i_vdd_pa = quiescent_vdd_pa + growth_vdd_pa * v_out ** power_vdd_pa;
        end
    end

endmodule
