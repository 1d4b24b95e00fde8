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
    output logic [14:0] level
);

    logic bias_q;
    logic high_q;
    logic [14:0] level_q;
    logic [1:0] wait_q;

    // code against the ceiling of 5, 8, 11 or 15
    function automatic logic [1:0] against_ceiling(input logic [1:0] setting, input logic [14:0] code);
        case (setting)
            2'd0: return {~code[4], code[5]};
            2'd1: return {~code[7], code[8]};
            2'd2: return {~code[10], code[11]};
            default: return {~code[14], 1'b0};
        endcase
    endfunction

    logic below, above;
    assign {below, above} = against_ceiling(pwr, level_q);

    logic ready, up, down;
    assign ready = wait_q == 2'd0;
    assign up = ready & en & (~bias_q | below);
    assign down = ready & bias_q & (~en | above);

    // next state
    // bias_en is the bottom step of the same ladder as the code, so every change waits
    // four cycles after the one before, and a re-enable after a release does too
    logic bias_next;
    logic [14:0] level_next;
    assign bias_next = (bias_q | up) & ~(down & ~level_q[0]);
    assign level_next = up && bias_q ? {level_q[13:0], 1'b1} : down ? {1'b0, level_q[14:1]} : level_q;

    // registers
    // Every output, the range decode included, is a flip-flop of its own, so
    // none can glitch on the lines that switch the bias and the current units.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_q <= 1'b0;
            high_q <= 1'b0;
            level_q <= '0;
            wait_q <= 2'd0;
        end else begin
            bias_q <= bias_next;
            high_q <= bias_next & ~range_lo;
            level_q <= level_next;
            if (up || down) wait_q <= 2'd3;
            else if (!ready) wait_q <= wait_q - 2'd1;
        end
    end

    assign bias_en   = bias_q;
    assign bias_en_n = ~bias_q;
    assign high_en   = high_q;
    assign high_en_n = ~high_q;
    assign level     = level_q;

endmodule
