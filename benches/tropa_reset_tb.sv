`timescale 1ns / 1ps

module tropa_reset_tb;

    localparam real PERIOD_NS = 31.25;
    localparam real LOOK_NS = 2.0;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic range_lo;
    logic [1:0] pwr;
    logic clock_on = 1'b0;
    real rf_in = -20.0;
    real vdd = 0.0;
    real vdd_pa = 0.0;
    real iref = 0.0;
    real rf_out, rf_out_phase, i_vdd, i_vdd_pa;

    integer observations = 0;
    integer unknowns = 0;
    string step = "start";

    tropa_model dut (
        .rf_in(rf_in), .rf_out(rf_out), .rf_out_phase(rf_out_phase),
        .vdd_pa(vdd_pa), .vdd(vdd), .iref(iref),
        .clk(clk), .rst_n(rst_n), .en(en), .range_lo(range_lo), .pwr(pwr),
        .i_vdd(i_vdd), .i_vdd_pa(i_vdd_pa)
    );

    // 32 MHz once started, rising edges half a period after clock_on
    always begin
        wait (clock_on);
        #(PERIOD_NS / 2.0) clk = ~clk;
    end

    task automatic count_bit(input string name, input logic value);
        observations++;
        if ($isunknown(value)) begin
            unknowns++;
            $display("UNKNOWN at %0.3f ns, %s: %s is %b", $realtime, step, name, value);
        end
    endtask

    // reals carry no x, so an unknown model output shows as nan or infinity
    task automatic count_real(input string name, input real value);
        observations++;
        if (value != value || value > 1.0e300 || value < -1.0e300) begin
            unknowns++;
            $display("UNKNOWN at %0.3f ns, %s: %s is %g", $realtime, step, name, value);
        end
    endtask

    task automatic observe;
        count_bit("bias_en", dut.bias_en);
        count_bit("bias_en_n", dut.bias_en_n);
        count_bit("high_en", dut.high_en);
        count_bit("high_en_n", dut.high_en_n);
        for (int index = 0; index < 15; index++) count_bit($sformatf("level[%0d]", index), dut.level[index]);
        count_real("rf_out", rf_out);
        count_real("rf_out_phase", rf_out_phase);
        count_real("i_vdd", i_vdd);
        count_real("i_vdd_pa", i_vdd_pa);
    endtask

    task automatic next_edge;
        @(posedge clk);
        #(LOOK_NS);
    endtask

    initial begin
        // supplies up and reset asserted with the clock stopped and en and range_lo unknown
        step = "reset, clock stopped";
        #1;
        vdd = 1.8;
        vdd_pa = 3.3;
        iref = 50.0e-6;
        rst_n = 1'b0;
        #(LOOK_NS);
        observe;
        #(PERIOD_NS);
        observe;

        step = "reset, clock running, pins unknown";
        clock_on = 1'b1;
        repeat (4) begin
            next_edge;
            observe;
        end

        step = "released, pins low";
        @(negedge clk);
        en = 1'b0;
        range_lo = 1'b0;
        pwr = 2'd3;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) begin
            next_edge;
            observe;
        end

        step = "enabled";
        @(negedge clk);
        en = 1'b1;
        repeat (2) begin
            next_edge;
            observe;
        end

        step = "ramp";
        repeat (10) begin
            next_edge;
            observe;
        end

        // the pins go unknown together with a second reset, which must still clear every register
        step = "second reset during the ramp, pins unknown";
        @(negedge clk);
        en = 1'bx;
        range_lo = 1'bx;
        pwr = 2'bxx;
        rst_n = 1'b0;
        #(LOOK_NS);
        observe;
        repeat (3) begin
            next_edge;
            observe;
        end

        step = "released again, low range";
        @(negedge clk);
        en = 1'b1;
        range_lo = 1'b1;
        pwr = 2'd0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (6) begin
            next_edge;
            observe;
        end

        $display("observations = %0d", observations);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #(100.0 * PERIOD_NS);
        $fatal(1, "the reset sequence did not end within 100 clock periods");
    end

endmodule
