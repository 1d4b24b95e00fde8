module tropa_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic range_lo,
    output logic bias_en,
    output logic bias_en_n,
    output logic high_en,
    output logic high_en_n
);

    logic bias_q;
    logic high_q;

    // the range decode sits ahead of its register, so high_en cannot glitch
    // when en and range_lo change together
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_q <= 1'b0;
            high_q <= 1'b0;
        end else begin
            bias_q <= en;
            high_q <= en & ~range_lo;
        end
    end

    assign bias_en   = bias_q;
    assign bias_en_n = ~bias_q;
    assign high_en   = high_q;
    assign high_en_n = ~high_q;

endmodule
