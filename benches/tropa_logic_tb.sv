`timescale 1ns / 1ps

module tropa_logic_tb;

    localparam real PERIOD_NS = 31.25;
    localparam real LOOK_NS = 2.0;
    localparam real LOAD_OHM = 50.0;
    localparam real REST_DBM = -20.0;
    localparam real DB_TOLERANCE = 1.0e-3;
    localparam real DEG_TOLERANCE = 1.0e-6;
    localparam real AMP_TOLERANCE = 1.0e-9;

    typedef enum {UNPOWERED, OFF, SETTLING, HIGH, LOW} state_t;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic range_lo;
    real rf_in = REST_DBM;
    real vdd = 0.0;
    real vdd_pa = 0.0;
    real iref = 0.0;
    real rf_out, rf_out_phase, i_vdd, i_vdd_pa;

    integer checks = 0;
    integer failures = 0;
    string step = "start";

    tropa_model dut (
        .rf_in(rf_in), .rf_out(rf_out), .rf_out_phase(rf_out_phase),
        .vdd_pa(vdd_pa), .vdd(vdd), .iref(iref),
        .clk(clk), .rst_n(rst_n), .en(en), .range_lo(range_lo),
        .i_vdd(i_vdd), .i_vdd_pa(i_vdd_pa)
    );

    // 32 MHz, rising edges at 15.625 ns + k 31.25 ns
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // checks
    task automatic check_bit(input string name, input logic value, input logic expected);
        checks++;
        if (value !== expected) begin
            failures++;
            $display("FAIL at %0.3f ns, %s: %s is %b, expected %b", $realtime, step, name, value, expected);
        end
    endtask

    task automatic check_real(input string name, input real value, input real expected, input real tolerance);
        checks++;
        if (!(value - expected <= tolerance && expected - value <= tolerance)) begin
            failures++;
            $display("FAIL at %0.3f ns, %s: %s is %g, expected %g", $realtime, step, name, value, expected);
        end
    endtask

    task automatic check_control(input logic bias, input logic high);
        check_bit("bias_en", dut.bias_en, bias);
        check_bit("bias_en_n", dut.bias_en_n, ~bias);
        check_bit("high_en", dut.high_en, high);
        check_bit("high_en_n", dut.high_en_n, ~high);
    endtask

    // expected model outputs, from the model's own parameters
    task automatic expect_on(
        input real gain_db, input real psat_dbm, input real smooth, input real phase_deg,
        input real iq_vdd, input real k_vdd, input real n_vdd,
        input real iq_vdd_pa, input real k_vdd_pa, input real n_vdd_pa,
        output real out_dbm, output real out_deg, output real out_vdd, output real out_vdd_pa
    );
        real linear_mw, saturated_mw, ratio, delivered_mw, swing_v;
        linear_mw = 10.0 ** ((rf_in + gain_db) / 10.0);
        saturated_mw = 10.0 ** (psat_dbm / 10.0);
        ratio = linear_mw / saturated_mw;
        delivered_mw = linear_mw / (1.0 + ratio ** smooth) ** (1.0 / smooth);
        swing_v = $sqrt(2.0 * LOAD_OHM * delivered_mw * 1.0e-3);
        out_dbm = 10.0 * $log10(delivered_mw);
        out_deg = phase_deg * ratio / (1.0 + ratio);
        out_vdd = iq_vdd + k_vdd * swing_v ** n_vdd;
        out_vdd_pa = iq_vdd_pa + k_vdd_pa * swing_v ** n_vdd_pa;
    endtask

    task automatic check_model(input state_t state);
        real out_dbm, out_deg, out_vdd, out_vdd_pa;
        case (state)
            UNPOWERED: begin
                out_dbm = rf_in + dut.ISOLATION_DB;
                out_deg = 0.0;
                out_vdd = 0.0;
                out_vdd_pa = 0.0;
            end
            OFF, SETTLING: begin
                out_dbm = rf_in + dut.ISOLATION_DB;
                out_deg = 0.0;
                out_vdd = dut.IOFF_VDD;
                out_vdd_pa = dut.IOFF_VDD_PA;
            end
            HIGH: expect_on(dut.GAIN_HIGH_DB, dut.PSAT_HIGH_DBM, dut.SMOOTH_HIGH, dut.PHASE_HIGH_DEG,
                            dut.IQ_VDD_HIGH, dut.K_VDD_HIGH, dut.N_VDD_HIGH,
                            dut.IQ_VDD_PA_HIGH, dut.K_VDD_PA_HIGH, dut.N_VDD_PA_HIGH,
                            out_dbm, out_deg, out_vdd, out_vdd_pa);
            LOW: expect_on(dut.GAIN_LOW_DB, dut.PSAT_LOW_DBM, dut.SMOOTH_LOW, dut.PHASE_LOW_DEG,
                           dut.IQ_VDD_LOW, dut.K_VDD_LOW, dut.N_VDD_LOW,
                           dut.IQ_VDD_PA_LOW, dut.K_VDD_PA_LOW, dut.N_VDD_PA_LOW,
                           out_dbm, out_deg, out_vdd, out_vdd_pa);
        endcase
        check_real("rf_out", rf_out, out_dbm, DB_TOLERANCE);
        check_real("rf_out_phase", rf_out_phase, out_deg, DEG_TOLERANCE);
        check_real("i_vdd", i_vdd, out_vdd, AMP_TOLERANCE + 1.0e-6 * out_vdd);
        check_real("i_vdd_pa", i_vdd_pa, out_vdd_pa, AMP_TOLERANCE + 1.0e-6 * out_vdd_pa);
    endtask

    // drive steps from small signal to past saturation
    task automatic sweep(input state_t state);
        for (int level = -30; level <= 10; level += 5) begin
            rf_in = level;
            #1;
            check_model(state);
        end
        rf_in = REST_DBM;
        #1;
    endtask

    // pins and reset move on the falling edge, half a period from the sampling edge
    task automatic set_pins(input logic enable, input logic low_range);
        @(negedge clk);
        en = enable;
        range_lo = low_range;
    endtask

    task automatic set_reset(input logic level);
        @(negedge clk);
        rst_n = level;
    endtask

    // the registers still hold their old state just ahead of the sampling edge
    task automatic check_held(input logic bias, input logic high);
        #(PERIOD_NS / 2.0 - LOOK_NS);
        check_control(bias, high);
    endtask

    task automatic next_edge;
        @(posedge clk);
        #(LOOK_NS);
    endtask

    // called LOOK_NS after the edge that raised bias_en
    task automatic check_settling(input state_t settled);
        #(dut.SETTLE_NS / 2.0 - LOOK_NS);
        check_bit("bias_en", dut.bias_en, 1'b1);
        check_model(SETTLING);
        #(dut.SETTLE_NS / 2.0 - LOOK_NS);
        check_model(SETTLING);
        #(2.0 * LOOK_NS);
        check_model(settled);
    endtask

    initial begin
        if (dut.SETTLE_NS <= 4.0 * LOOK_NS) begin
            failures++;
            $display("FAIL SETTLE_NS of %g ns is too short for this bench to see the settling state", dut.SETTLE_NS);
        end

        // supplies come up with reset asserted and the pins still unknown
        step = "power-up in reset";
        #1;
        vdd = 1.8;
        vdd_pa = 3.3;
        iref = 50.0e-6;
        rst_n = 1'b0;
        #(LOOK_NS);
        check_control(0, 0);
        check_model(OFF);

        step = "reset with en, high range";
        set_pins(1, 0);
        next_edge;
        check_control(0, 0);
        check_model(OFF);

        step = "reset with en, low range";
        set_pins(1, 1);
        next_edge;
        check_control(0, 0);
        check_model(OFF);

        step = "released, disabled";
        set_pins(0, 0);
        set_reset(1);
        repeat (2) next_edge;
        check_control(0, 0);
        sweep(OFF);

        step = "disabled, range_lo high";
        set_pins(0, 1);
        next_edge;
        check_control(0, 0);
        check_model(OFF);

        step = "enable, high range";
        set_pins(1, 0);
        check_held(0, 0);
        next_edge;
        check_control(1, 1);
        check_settling(HIGH);
        sweep(HIGH);

        step = "high to low range while on";
        set_pins(1, 1);
        check_held(1, 1);
        next_edge;
        check_control(1, 0);
        sweep(LOW);

        step = "low to high range while on";
        set_pins(1, 0);
        check_held(1, 0);
        next_edge;
        check_control(1, 1);
        check_model(HIGH);

        step = "disable";
        set_pins(0, 0);
        check_held(1, 1);
        next_edge;
        check_control(0, 0);
        sweep(OFF);

        step = "enable, low range";
        set_pins(1, 1);
        check_held(0, 0);
        next_edge;
        check_control(1, 0);
        check_settling(LOW);
        sweep(LOW);

        step = "disable and range change together";
        set_pins(0, 0);
        check_held(1, 0);
        next_edge;
        check_control(0, 0);
        check_model(OFF);

        step = "one-cycle enable";
        set_pins(1, 0);
        next_edge;
        check_control(1, 1);
        check_model(SETTLING);
        set_pins(0, 0);
        next_edge;
        check_control(0, 0);
        #(dut.SETTLE_NS);
        check_model(OFF);

        step = "enable, high range, before reset";
        set_pins(1, 0);
        next_edge;
        check_control(1, 1);
        check_settling(HIGH);

        // reset lands half a period ahead of the next rising edge, so only the asynchronous path can clear the registers
        step = "reset while on";
        set_reset(0);
        #(LOOK_NS);
        check_control(0, 0);
        check_model(OFF);

        step = "reset held with en high";
        repeat (3) next_edge;
        check_control(0, 0);
        check_model(OFF);

        step = "released into the low range";
        set_pins(1, 1);
        set_reset(1);
        check_held(0, 0);
        next_edge;
        check_control(1, 0);
        check_settling(LOW);

        step = "reset while settling";
        set_pins(1, 0);
        next_edge;
        check_control(1, 1);
        set_reset(0);
        #(LOOK_NS);
        check_control(0, 0);
        check_model(OFF);
        set_reset(1);
        next_edge;
        check_control(1, 1);
        check_settling(HIGH);

        step = "vdd below its power-on level";
        vdd = 0.0;
        #1;
        check_model(UNPOWERED);
        vdd = 1.8;

        step = "vdd_pa below its power-on level";
        vdd_pa = 0.0;
        #1;
        check_model(UNPOWERED);
        vdd_pa = 3.3;

        step = "final disable";
        set_pins(0, 1);
        next_edge;
        check_control(0, 0);
        check_model(OFF);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog, in clock cycles
    initial begin
        int limit;
        limit = 200 + $rtoi(10.0 * dut.SETTLE_NS / PERIOD_NS);
        repeat (limit) @(posedge clk);
        $fatal(1, "the sequence did not end within %0d clock cycles", limit);
    end

endmodule
