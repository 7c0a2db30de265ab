// Register with a missing semicolon

module garbled (
    input  wire clk,
    input  wire d,
    output reg  q
);

    always @(posedge clk)
        q <= d

endmodule
