`timescale 1ns / 1ps

module model_tb #(
    parameter real DRIVE_DBM = -8.0,
    parameter integer RECORD = 0,
    parameter real RECORD_FROM_DBM = -30.0,
    parameter real RECORD_TO_DBM = 5.0,
    parameter real RECORD_STEP_DB = 0.25,
    parameter real VDD = 1.8,
    parameter real VDD_PA = 3.3,
    parameter real GAIN_HIGH_DB = 22.0918,
    parameter real PSAT_HIGH_DBM = 14.6988,
    parameter real SMOOTH_HIGH = 2.54415,
    parameter real PHASE_HIGH_DEG = 12.3933,
    parameter real GAIN_LOW_DB = 16.0269,
    parameter real PSAT_LOW_DBM = 8.81704,
    parameter real SMOOTH_LOW = 2.00338,
    parameter real PHASE_LOW_DEG = 8.99081,
    parameter real IQ_VDD_HIGH = 0.00724036,
    parameter real K_VDD_HIGH = 1.68063e-5,
    parameter real N_VDD_HIGH = 3.0,
    parameter real IQ_VDD_PA_HIGH = 0.0071495,
    parameter real K_VDD_PA_HIGH = 0.00582926,
    parameter real N_VDD_PA_HIGH = 1.5763,
    parameter real IQ_VDD_LOW = 0.00724144,
    parameter real K_VDD_LOW = 0.00013023,
    parameter real N_VDD_LOW = 3.0,
    parameter real IQ_VDD_PA_LOW = 0.00365586,
    parameter real K_VDD_PA_LOW = 0.00838067,
    parameter real N_VDD_PA_LOW = 1.58631,
    parameter real ISOLATION_DB = -45.5235,
    parameter real IOFF_VDD = 4.66485e-11,
    parameter real IOFF_VDD_PA = 7.5194e-10
);

    localparam real HALF_PERIOD_NS = 15.625;

    real rf_in = -60.0;
    real rf_out, rf_out_phase, i_vdd, i_vdd_pa;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic range_lo = 1'b0;

    tropa_model #(
        .GAIN_HIGH_DB(GAIN_HIGH_DB), .PSAT_HIGH_DBM(PSAT_HIGH_DBM), .SMOOTH_HIGH(SMOOTH_HIGH), .PHASE_HIGH_DEG(PHASE_HIGH_DEG),
        .GAIN_LOW_DB(GAIN_LOW_DB), .PSAT_LOW_DBM(PSAT_LOW_DBM), .SMOOTH_LOW(SMOOTH_LOW), .PHASE_LOW_DEG(PHASE_LOW_DEG),
        .IQ_VDD_HIGH(IQ_VDD_HIGH), .K_VDD_HIGH(K_VDD_HIGH), .N_VDD_HIGH(N_VDD_HIGH), .IQ_VDD_PA_HIGH(IQ_VDD_PA_HIGH), .K_VDD_PA_HIGH(K_VDD_PA_HIGH), .N_VDD_PA_HIGH(N_VDD_PA_HIGH),
        .IQ_VDD_LOW(IQ_VDD_LOW), .K_VDD_LOW(K_VDD_LOW), .N_VDD_LOW(N_VDD_LOW), .IQ_VDD_PA_LOW(IQ_VDD_PA_LOW), .K_VDD_PA_LOW(K_VDD_PA_LOW), .N_VDD_PA_LOW(N_VDD_PA_LOW),
        .ISOLATION_DB(ISOLATION_DB), .IOFF_VDD(IOFF_VDD), .IOFF_VDD_PA(IOFF_VDD_PA)
    ) dut (
        .rf_in(rf_in), .rf_out(rf_out), .rf_out_phase(rf_out_phase), .vdd_pa(VDD_PA), .vdd(VDD), .iref(50.0e-6),
        .clk(clk), .rst_n(rst_n), .en(en), .range_lo(range_lo), .i_vdd(i_vdd), .i_vdd_pa(i_vdd_pa)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    // pins move a quarter period after the rising edge
    task automatic wait_cycles(input integer count);
        repeat (count) @(posedge clk);
        #(HALF_PERIOD_NS / 2.0);
    endtask

    task automatic settle;
        wait_cycles(2);
        #(dut.SETTLE_NS);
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
        if (RECORD != 0) sweep("off");
        else report("off");

        en = 1'b1;
        settle();
        if (RECORD != 0) sweep("high");
        else report("high");

        range_lo = 1'b1;
        wait_cycles(2);
        if (RECORD != 0) sweep("low");
        else report("low");
        $finish;
    end

endmodule
