// incilock clock divider

module incilock_clkdiv (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] sel,
    output logic       clk_div
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] active_sel;
    logic [5:0] count;

    // Synchronise the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Look up the last count of a half period for N = 2, 4, 8, 16, 32, 64, 96, 128
    function automatic logic [5:0] half_last(input logic [2:0] code);
        case (code)
            3'd0:    half_last = 6'd0;
            3'd1:    half_last = 6'd1;
            3'd2:    half_last = 6'd3;
            3'd3:    half_last = 6'd7;
            3'd4:    half_last = 6'd15;
            3'd5:    half_last = 6'd31;
            3'd6:    half_last = 6'd47;
            default: half_last = 6'd63;
        endcase
    endfunction

    // Count each half period down, and take sel only as a high half begins.
    // The reset state is the last cycle of a low half, so the first period
    // after reset already runs at the selected ratio.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            active_sel <= 3'd0;
            count      <= 6'd0;
            clk_div    <= 1'b0;
        end else if (count != 6'd0) begin
            count <= count - 6'd1;
        end else if (clk_div) begin
            count   <= half_last(active_sel);
            clk_div <= 1'b0;
        end else begin
            active_sel <= sel;
            count      <= half_last(sel);
            clk_div    <= 1'b1;
        end
    end

endmodule
