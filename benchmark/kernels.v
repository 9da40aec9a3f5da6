//======================================================================
// kernels.v    Registered arithmetic kernels of the benchmark
//======================================================================

// Every kernel holds its operands and its result in flip-flops with an
// active-low asynchronous reset, so that each timed path runs from
// register to register.

//----------------------------------------------------------------------
// 16-bit adder
//----------------------------------------------------------------------

module adder16 (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [15:0] a,
    input  wire [15:0] b,
    output reg  [16:0] y
);

    reg [15:0] a_q;
    reg [15:0] b_q;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_q <= 16'd0;
            b_q <= 16'd0;
            y   <= 17'd0;
        end else begin
            a_q <= a;
            b_q <= b;
            y   <= a_q + b_q;
        end
    end

endmodule

//----------------------------------------------------------------------
// Signed 8 by 8 multiplier
//----------------------------------------------------------------------

module multiplier8x8_signed (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [7:0]  a,
    input  wire [7:0]  b,
    output reg  [15:0] y
);

    reg signed [7:0] a_q;
    reg signed [7:0] b_q;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_q <= 8'sd0;
            b_q <= 8'sd0;
            y   <= 16'd0;
        end else begin
            a_q <= a;
            b_q <= b;
            y   <= a_q * b_q;
        end
    end

endmodule

//----------------------------------------------------------------------
// Unsigned 16 by 16 multiplier
//----------------------------------------------------------------------

module multiplier16x16 (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [15:0] a,
    input  wire [15:0] b,
    output reg  [31:0] y
);

    reg [15:0] a_q;
    reg [15:0] b_q;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_q <= 16'd0;
            b_q <= 16'd0;
            y   <= 32'd0;
        end else begin
            a_q <= a;
            b_q <= b;
            y   <= a_q * b_q;
        end
    end

endmodule

//----------------------------------------------------------------------
// Unsigned 16 by 16 multiply-accumulate
//----------------------------------------------------------------------

// The 32-bit accumulator wraps on overflow
module mac16x16 (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [15:0] a,
    input  wire [15:0] b,
    output reg  [31:0] y
);

    reg [15:0] a_q;
    reg [15:0] b_q;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_q <= 16'd0;
            b_q <= 16'd0;
            y   <= 32'd0;
        end else begin
            a_q <= a;
            b_q <= b;
            y   <= y + a_q * b_q;
        end
    end

endmodule
