module tropa_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        range_lo,
    output logic        bias_en,
    output logic        bias_en_n,
    output logic        high_en,
    output logic        high_en_n,
    input  logic [1:0]  pwr,
    output logic [14:0] level,
    output logic [14:0] level_n
);

    assign bias_en = 1'b0;
    assign bias_en_n = 1'b1;
    assign high_en = 1'b0;
    assign high_en_n = 1'b1;
    assign level = '0;
    assign level_n = '1;

endmodule
