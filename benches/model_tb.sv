`timescale 1ns / 1ps

module model_tb #(
    parameter real DRIVE_DBM = -8.0,
    parameter integer RECORD = 0,
    parameter integer ENVELOPE = 0,
    parameter real ENVELOPE_STEP_NS = 5.0,
    parameter real RECORD_FROM_DBM = -30.0,
    parameter real RECORD_TO_DBM = 5.0,
    parameter real RECORD_STEP_DB = 0.25,
    parameter real VDD = 1.8,
    parameter real VDD_PA = 3.3
);

    localparam real HALF_PERIOD_NS = 15.625;

    real rf_in = -60.0;
    real rf_out, rf_out_phase, i_vdd, i_vdd_pa;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic range_lo = 1'b0;
    logic [1:0] pwr = 2'd3;

    tropa_model dut (
        .rf_in(rf_in), .rf_out(rf_out), .rf_out_phase(rf_out_phase), .vdd_pa(VDD_PA), .vdd(VDD), .iref(50.0e-6),
        .clk(clk), .rst_n(rst_n), .en(en), .range_lo(range_lo), .pwr(pwr), .i_vdd(i_vdd), .i_vdd_pa(i_vdd_pa)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    // pins move a quarter period after the rising edge
    task automatic wait_cycles(input integer count);
        repeat (count) @(posedge clk);
        #(HALF_PERIOD_NS / 2.0);
    endtask

    // the ramp reaches code 15 after the bias's settling time
    task automatic settle;
        wait_cycles(2);
        #(dut.SETTLE_NS);
        wait (dut.code == 15);
        wait_cycles(1);
    endtask

    task automatic sweep(input string name);
        real drive;
        for (drive = RECORD_FROM_DBM; drive <= RECORD_TO_DBM + 1.0e-9; drive = drive + RECORD_STEP_DB) begin
            rf_in = drive;
            #1;
            $display("record %s %.4f %.6f %.6f %.6e %.6e", name, drive, rf_out, rf_out_phase, i_vdd, i_vdd_pa);
        end
    endtask

    realtime start;

    // the ramp-down passes every code with the bias settled, high range
    task automatic report_codes;
        rf_in = DRIVE_DBM;
        range_lo = 1'b0;
        wait_cycles(2);
        en = 1'b0;
        for (int at = 15; at >= 0; at--) begin
            wait (dut.code == at);
            #1;
            $display("code_%0d_pout_dbm = %.6f", at, rf_out);
        end
    endtask

    // output at the drive over the ramp up and down, from the edge that takes en in
    task automatic envelope;
        rf_in = DRIVE_DBM;
        en = 1'b1;
        @(posedge clk);
        start = $realtime;
        #(HALF_PERIOD_NS / 2.0);
        while (dut.code != 15 || !dut.settled) sample();
        repeat (50) sample();
        en = 1'b0;
        while (dut.bias_en === 1'b1) sample();
        repeat (50) sample();
    endtask

    task automatic sample;
        $display("envelope %.3f %.6f %0d %b", $realtime - start, rf_out, dut.code, dut.bias_en);
        #(ENVELOPE_STEP_NS);
    endtask

    task automatic report(input string name);
        rf_in = DRIVE_DBM;
        #1;
        $display("%s_pout_dbm = %.6f", name, rf_out);
        $display("%s_phase_deg = %.6f", name, rf_out_phase);
        $display("%s_i_vdd_ma = %.6f", name, i_vdd * 1.0e3);
        $display("%s_i_vdd_pa_ma = %.6f", name, i_vdd_pa * 1.0e3);
    endtask

    initial begin
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(1);
        if (ENVELOPE != 0) begin
            envelope();
            $finish;
        end
        if (RECORD != 0) sweep("off");
        else report("off");

        en = 1'b1;
        settle();
        if (RECORD != 0) sweep("high");
        else report("high");

        range_lo = 1'b1;
        wait_cycles(2);
        if (RECORD != 0) sweep("low");
        else begin
            report("low");
            report_codes();
        end
        $finish;
    end

endmodule
