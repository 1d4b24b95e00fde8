`timescale 1ns / 1ps

module tropa_logic_tb;

    localparam real PERIOD_NS = 31.25;
    localparam real LOOK_NS = 2.0;
    localparam real LOAD_OHM = 50.0;
    localparam real REST_DBM = -20.0;
    localparam real DB_TOLERANCE = 1.0e-3;
    localparam real DEG_TOLERANCE = 1.0e-6;
    localparam real AMP_TOLERANCE = 1.0e-9;
    localparam int STEP_CYCLES = 4;
    localparam int TOP_CODE = 15;
    localparam int OUTPUTS = 19;

    typedef enum {UNPOWERED, OFF, SETTLING, HIGH, LOW} state_t;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic range_lo;
    logic [1:0] pwr;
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
        .clk(clk), .rst_n(rst_n), .en(en), .range_lo(range_lo), .pwr(pwr),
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

    task automatic check_int(input string name, input int value, input int expected);
        checks++;
        if (value != expected) begin
            failures++;
            $display("FAIL at %0.3f ns, %s: %s is %0d, expected %0d", $realtime, step, name, value, expected);
        end
    endtask

    task automatic check_true(input string rule, input logic held);
        checks++;
        if (held !== 1'b1) begin
            failures++;
            $display("FAIL at %0.3f ns, %s: %s", $realtime, step, rule);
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

    // code and thermometer
    function automatic logic [14:0] thermometer(input int code);
        return 15'((32'd1 << code) - 32'd1);
    endfunction

    function automatic int ceiling(input logic [1:0] setting);
        case (setting)
            2'd0: return 5;
            2'd1: return 8;
            2'd2: return 11;
            default: return 15;
        endcase
    endfunction

    // the code that level shows, or -1 when it is no thermometer
    function automatic int code_of(input logic [14:0] bits);
        for (int code = 0; code <= TOP_CODE; code++)
            if (bits === thermometer(code)) return code;
        return -1;
    endfunction

    task automatic check_code(input int expected);
        checks++;
        if (dut.level !== thermometer(expected)) begin
            failures++;
            $display("FAIL at %0.3f ns, %s: level is %b, expected code %0d", $realtime, step, dut.level, expected);
        end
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
        for (int drive = -30; drive <= 10; drive += 5) begin
            rf_in = drive;
            #1;
            check_model(state);
        end
        rf_in = REST_DBM;
        #1;
    endtask

    // reference sequencer
    // It counts the code in binary and the cycles since the last change of the code or
    // of bias_en, and is compared with the block after every rising edge.
    int expected_code = 0;
    logic expected_bias = 1'b0;
    logic expected_high = 1'b0;
    int quiet_cycles = STEP_CYCLES;

    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1) begin
            expected_code = 0;
            expected_bias = 1'b0;
            expected_high = 1'b0;
            quiet_cycles = STEP_CYCLES;
        end else begin
            quiet_cycles++;
            if (quiet_cycles >= STEP_CYCLES) begin
                if (en && !expected_bias) begin
                    expected_bias = 1'b1;
                    quiet_cycles = 0;
                end else if (en && expected_code < ceiling(pwr)) begin
                    expected_code++;
                    quiet_cycles = 0;
                end else if (expected_bias && (!en || expected_code > ceiling(pwr))) begin
                    if (expected_code == 0) expected_bias = 1'b0;
                    else expected_code--;
                    quiet_cycles = 0;
                end
            end
            expected_high = expected_bias & ~range_lo;
        end
    end

    // edge monitor
    // Besides the reference, the rules of the ramp are checked on their own: level is a
    // thermometer, the code moves by one at most, and no two changes of the code or of
    // bias_en come closer than four cycles, reset aside.
    logic watching = 1'b0;
    logic reset_seen = 1'b0;
    int last_code = 0;
    logic last_bias = 1'b0;
    int since_change = STEP_CYCLES;

    always @(negedge rst_n) reset_seen = 1'b1;

    task automatic watch_edge;
        int code;
        logic bias, changed;
        code = code_of(dut.level);
        bias = dut.bias_en;
        check_true("level is a thermometer", code >= 0);
        check_int("code", code, expected_code);
        check_control(expected_bias, expected_high);
        check_true("the code is 0 while bias_en is low", bias || code == 0);
        since_change++;
        changed = code != last_code || bias !== last_bias;
        if (reset_seen) begin
            reset_seen = 1'b0;
            since_change = STEP_CYCLES;
            changed = 1'b0;
        end
        check_true("one change at a time, of one code", !changed || (code - last_code <= 1 && last_code - code <= 1
                   && (code == last_code || bias === last_bias)));
        check_true("four cycles or more since the last change", !changed || since_change >= STEP_CYCLES);
        if (changed) since_change = 0;
        last_code = code;
        last_bias = bias;
    endtask

    always @(posedge clk) begin
        #(LOOK_NS);
        if (watching) watch_edge;
    end

    // glitch monitor
    // No output may change twice between two clock edges of either sense. Changes made on
    // a rising edge and by a reset on the falling edge fall into different halves.
    logic [OUTPUTS-1:0] outputs;
    int toggles [OUTPUTS];
    assign outputs = {dut.level, dut.bias_en, dut.bias_en_n, dut.high_en, dut.high_en_n};

    for (genvar bit_index = 0; bit_index < OUTPUTS; bit_index++) begin : toggle_count
        initial toggles[bit_index] = 0;
        always @(outputs[bit_index]) toggles[bit_index]++;
    end

    always @(clk) begin
        if (watching) begin
            int most;
            most = 0;
            for (int index = 0; index < OUTPUTS; index++)
                if (toggles[index] > most) most = toggles[index];
            check_true("each output changes once at most in half a clock period", most <= 1);
        end
        for (int index = 0; index < OUTPUTS; index++) toggles[index] = 0;
    end

    // pins and reset move on the falling edge, half a period from the sampling edge
    task automatic set_pins(input logic enable, input logic low_range);
        @(negedge clk);
        en = enable;
        range_lo = low_range;
    endtask

    task automatic set_power(input logic [1:0] setting);
        @(negedge clk);
        pwr = setting;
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

    // called LOOK_NS after the edge of the last change; the code must stand for three
    // edges and move by one on the fourth, up to the target
    task automatic follow(input int from, input int to);
        int code;
        code = from;
        while (code != to) begin
            repeat (STEP_CYCLES - 1) begin
                next_edge;
                check_bit("bias_en", dut.bias_en, 1'b1);
                check_code(code);
            end
            code += to > code ? 1 : -1;
            next_edge;
            check_bit("bias_en", dut.bias_en, 1'b1);
            check_code(code);
        end
    endtask

    task automatic hold_code(input int code, input int cycles);
        repeat (cycles) begin
            next_edge;
            check_code(code);
        end
    endtask

    // called LOOK_NS after the edge that brought the code to 0; bias_en and high_en
    // stay for three more edges and fall together on the fourth
    task automatic follow_release(input logic high);
        repeat (STEP_CYCLES - 1) begin
            next_edge;
            check_control(1, high);
            check_code(0);
        end
        next_edge;
        check_control(0, 0);
        check_code(0);
    endtask

    // called LOOK_NS after the edge that raised bias_en; the settled outputs are checked once
    // the code has reached its ceiling and the model has had its settling time after that
    task automatic check_settling(input state_t settled, input int top);
        fork
            follow(0, top);
            begin
                #(dut.SETTLE_NS / 2.0 - LOOK_NS);
                check_bit("bias_en", dut.bias_en, 1'b1);
                check_model(SETTLING);
                #(dut.SETTLE_NS / 2.0 - LOOK_NS);
                check_model(SETTLING);
            end
        join
        #(dut.SETTLE_NS);
        check_model(settled);
    endtask

    // en falls with the code at its ceiling for four cycles or more, so the first step down
    // comes on the sampling edge; the step timer runs out again after the release
    task automatic ramp_down(input int top, input logic low_range);
        set_pins(0, low_range);
        next_edge;
        check_control(1, ~low_range);
        check_code(top - 1);
        follow(top - 1, 0);
        follow_release(~low_range);
        repeat (STEP_CYCLES) begin
            next_edge;
            check_control(0, 0);
        end
    endtask

    task automatic full_ramp(input logic [1:0] setting, input logic low_range);
        set_power(setting);
        set_pins(1, low_range);
        check_held(0, 0);
        next_edge;
        check_control(1, ~low_range);
        check_code(0);
        follow(0, ceiling(setting));
        hold_code(ceiling(setting), 2 * STEP_CYCLES);
        check_control(1, ~low_range);
        ramp_down(ceiling(setting), low_range);
    endtask

    // called LOOK_NS after the step to code; en is low for one to three cycles before the
    // next step edge, which still steps up
    task automatic dip_between(input int cycles, input int code);
        fork
            follow(code, code + 1);
            begin
                set_pins(0, 0);
                repeat (cycles - 1) @(negedge clk);
                set_pins(1, 0);
            end
        join
    endtask

    // called LOOK_NS after the step to code; en is low on the next step edge and for up to
    // two cycles after it, so the code turns down by one and back up four cycles later
    task automatic dip_across(input int cycles, input int code);
        repeat (STEP_CYCLES - 1) @(posedge clk);
        set_pins(0, 0);
        next_edge;
        check_control(1, 1);
        check_code(code - 1);
        fork
            follow(code - 1, code);
            begin
                repeat (cycles - 1) @(negedge clk);
                set_pins(1, 0);
            end
        join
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
        check_code(0);
        check_model(OFF);
        watching = 1'b1;

        step = "reset with en, high range";
        set_pins(1, 0);
        next_edge;
        check_control(0, 0);
        check_model(OFF);

        step = "reset with en, low range";
        set_pins(1, 1);
        next_edge;
        check_control(0, 0);
        check_code(0);
        check_model(OFF);

        step = "released, disabled";
        set_pins(0, 0);
        set_power(3);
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
        check_code(0);
        check_settling(HIGH, 15);
        sweep(HIGH);

        step = "high to low range while on";
        set_pins(1, 1);
        check_held(1, 1);
        next_edge;
        check_control(1, 0);
        check_code(15);
        sweep(LOW);

        step = "low to high range while on";
        set_pins(1, 0);
        check_held(1, 0);
        next_edge;
        check_control(1, 1);
        check_model(HIGH);

        // high_en must not fall on the first edge after en falls, but with bias_en at the end
        step = "disable in the high range";
        ramp_down(15, 0);
        sweep(OFF);

        step = "enable, low range";
        set_pins(1, 1);
        check_held(0, 0);
        next_edge;
        check_control(1, 0);
        check_settling(LOW, 15);
        sweep(LOW);

        // the ramp-down keeps following the registered range
        step = "disable and range change together";
        ramp_down(15, 0);
        check_model(OFF);

        step = "one-cycle enable";
        set_pins(1, 0);
        next_edge;
        check_control(1, 1);
        check_model(SETTLING);
        set_pins(0, 0);
        next_edge;
        check_control(1, 1);
        check_code(0);
        repeat (STEP_CYCLES - 2) begin
            next_edge;
            check_control(1, 1);
        end
        next_edge;
        check_control(0, 0);
        check_code(0);

        // a re-enable waits four cycles after the release, as every change does
        step = "enable right after a release";
        set_pins(1, 0);
        next_edge;
        check_control(0, 0);
        repeat (STEP_CYCLES - 2) begin
            next_edge;
            check_control(0, 0);
        end
        next_edge;
        check_control(1, 1);
        set_pins(0, 0);
        repeat (STEP_CYCLES - 1) begin
            next_edge;
            check_control(1, 1);
        end
        next_edge;
        check_control(0, 0);
        #(dut.SETTLE_NS);
        check_model(OFF);

        // the four ceilings, up and down
        step = "ramp to code 15";
        full_ramp(3, 0);
        step = "ramp to code 11";
        full_ramp(2, 1);
        step = "ramp to code 8";
        full_ramp(1, 0);
        step = "ramp to code 5";
        full_ramp(0, 1);

        step = "en low during the ramp";
        set_power(3);
        set_pins(1, 0);
        next_edge;
        check_control(1, 1);
        follow(0, 6);
        for (int cycles = 1; cycles <= 3; cycles++) dip_between(cycles, 5 + cycles);
        for (int cycles = 1; cycles <= 3; cycles++) dip_across(cycles, 9);
        follow(9, 15);
        hold_code(15, STEP_CYCLES);

        // at the ceiling the step timer has run out, so the first step down comes at once
        step = "en low after the ramp";
        for (int cycles = 1; cycles <= 3; cycles++) begin
            set_pins(0, 0);
            next_edge;
            check_code(14);
            repeat (cycles - 1) @(negedge clk);
            set_pins(1, 0);
            hold_code(14, STEP_CYCLES - cycles);
            next_edge;
            check_code(15);
            hold_code(15, STEP_CYCLES);
        end

        step = "en raised during the ramp-down";
        set_pins(0, 0);
        next_edge;
        check_code(14);
        follow(14, 9);
        set_pins(1, 0);
        follow(9, 15);
        check_control(1, 1);

        step = "en raised at code 0 before the release";
        hold_code(15, STEP_CYCLES);
        set_pins(0, 0);
        next_edge;
        follow(14, 0);
        set_pins(1, 0);
        follow(0, 15);
        check_control(1, 1);

        // the step timer has run out at the ceiling, so a lower ceiling is followed at once
        step = "pwr lowered while on";
        hold_code(15, STEP_CYCLES);
        set_power(0);
        next_edge;
        check_code(14);
        follow(14, 5);
        hold_code(5, 2 * STEP_CYCLES);

        step = "pwr raised while on";
        set_power(2);
        next_edge;
        check_code(6);
        follow(6, 9);
        check_control(1, 1);

        step = "pwr lowered during the ramp";
        set_power(1);
        follow(9, 8);
        hold_code(8, 2 * STEP_CYCLES);

        step = "pwr changed during the ramp-down";
        set_power(3);
        next_edge;
        check_code(9);
        follow(9, 12);
        set_pins(0, 0);
        follow(12, 10);
        set_power(2);
        follow(10, 8);
        set_power(3);
        follow(8, 7);
        set_pins(1, 0);
        follow(7, 15);

        // the range follows range_lo while the code keeps its pace
        step = "range change during the ramp";
        hold_code(15, STEP_CYCLES);
        ramp_down(15, 0);
        set_pins(1, 0);
        next_edge;
        check_control(1, 1);
        fork
            follow(0, 15);
            begin
                repeat (9) @(posedge clk);
                set_pins(1, 1);
                next_edge;
                check_control(1, 0);
                repeat (20) @(posedge clk);
                set_pins(1, 0);
                next_edge;
                check_control(1, 1);
            end
        join

        step = "range change during the ramp-down";
        hold_code(15, STEP_CYCLES);
        fork
            ramp_down(15, 1);
            begin
                repeat (20) @(posedge clk);
                set_pins(0, 0);
                next_edge;
                check_control(1, 1);
                repeat (15) @(posedge clk);
                set_pins(0, 1);
                next_edge;
                check_control(1, 0);
            end
        join

        step = "reset during the ramp";
        set_pins(1, 0);
        next_edge;
        follow(0, 7);
        set_reset(0);
        #(LOOK_NS);
        check_control(0, 0);
        check_code(0);
        next_edge;
        check_control(0, 0);
        check_code(0);
        set_reset(1);
        next_edge;
        check_control(1, 1);
        check_code(0);
        follow(0, 15);

        step = "reset during the ramp-down";
        hold_code(15, STEP_CYCLES);
        set_pins(0, 0);
        next_edge;
        follow(14, 10);
        set_reset(0);
        #(LOOK_NS);
        check_control(0, 0);
        check_code(0);
        set_reset(1);
        repeat (2) next_edge;
        check_control(0, 0);
        check_code(0);

        step = "enable, high range, before reset";
        set_pins(1, 0);
        next_edge;
        check_control(1, 1);
        check_settling(HIGH, 15);

        // reset lands half a period ahead of the next rising edge, so only the asynchronous path can clear the registers
        step = "reset while on";
        set_reset(0);
        #(LOOK_NS);
        check_control(0, 0);
        check_code(0);
        check_model(OFF);

        step = "reset held with en high";
        repeat (3) next_edge;
        check_control(0, 0);
        check_code(0);
        check_model(OFF);

        step = "released into the low range";
        set_pins(1, 1);
        set_reset(1);
        check_held(0, 0);
        next_edge;
        check_control(1, 0);
        check_settling(LOW, 15);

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
        check_settling(HIGH, 15);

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
        ramp_down(15, 1);
        check_model(OFF);

        // the monitors stop before the counts, so that no check lands after them
        watching = 1'b0;
        @(negedge clk);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog, in clock cycles
    initial begin
        int limit;
        limit = 3000 + $rtoi(20.0 * dut.SETTLE_NS / PERIOD_NS);
        repeat (limit) @(posedge clk);
        $fatal(1, "the sequence did not end within %0d clock cycles", limit);
    end

endmodule
