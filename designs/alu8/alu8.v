// 8-bit registered ALU

module alu8 (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire [2:0] op,
    output reg  [7:0] result,
    output reg        carry,
    output reg        zero
);

    localparam ADD = 3'd0;
    localparam SUB = 3'd1;
    localparam AND = 3'd2;
    localparam OR  = 3'd3;
    localparam XOR = 3'd4;
    localparam SHL = 3'd5;
    localparam SHR = 3'd6;
    localparam SRA = 3'd7;

    reg [7:0] a_q;
    reg [7:0] b_q;
    reg [2:0] op_q;
    reg [8:0] sum;

    // Register the operands
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_q  <= 8'd0;
            b_q  <= 8'd0;
            op_q <= 3'd0;
        end else begin
            a_q  <= a;
            b_q  <= b;
            op_q <= op;
        end
    end

    // Select the operation, with the shift amount in b_q[2:0]
    always @(*) begin
        case (op_q)
            ADD:     sum = {1'b0, a_q} + {1'b0, b_q};
            SUB:     sum = {1'b0, a_q} - {1'b0, b_q};
            AND:     sum = {1'b0, a_q & b_q};
            OR:      sum = {1'b0, a_q | b_q};
            XOR:     sum = {1'b0, a_q ^ b_q};
            SHL:     sum = {1'b0, a_q} << b_q[2:0];
            SHR:     sum = {1'b0, a_q >> b_q[2:0]};
            default: sum = {1'b0, $signed(a_q) >>> b_q[2:0]};
        endcase
    end

    // Register the result and flags
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result <= 8'd0;
            carry  <= 1'b0;
            zero   <= 1'b0;
        end else begin
            result <= sum[7:0];
            carry  <= sum[8];
            zero   <= sum[7:0] == 8'd0;
        end
    end

endmodule
