// 16-bit up/down counter

module counter16 (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        enable,
    input  wire        up,
    input  wire        load,
    input  wire [15:0] data,
    output reg  [15:0] count,
    output wire        terminal
);

    // Count, with load taking priority over enable
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= 16'd0;
        else if (load)
            count <= data;
        else if (enable)
            count <= up ? count + 16'd1 : count - 16'd1;
    end

    // Flag the last count before wrapping
    assign terminal = enable & (up ? &count : ~|count);

endmodule
