//======================================================================
// kernel_tb.v    Random-vector bench of a kernel netlist against its RTL
//======================================================================

`timescale 1ns/1ps

// KERNEL names the RTL module and KERNEL_NETLIST the synthesised one
module kernel_tb;

    parameter integer WIDTH   = 16;
    parameter integer Y_WIDTH = 32;
    parameter integer CYCLES  = 20000;
    parameter integer SEED    = 1;

    // The period is far longer than any kernel's delay, as the bench
    // checks function and leaves timing to OpenSTA.
    localparam real PERIOD = 50.0;
    localparam real LEAD   = 1.0;

    // One cycle of reset in the middle of the run
    localparam integer RESET_CYCLE = CYCLES / 2;

    //------------------------------------------------------------------
    // Reference and netlist
    //------------------------------------------------------------------

    reg                clk;
    reg                rst_n;
    reg  [WIDTH-1:0]   a;
    reg  [WIDTH-1:0]   b;
    wire [Y_WIDTH-1:0] expected;
    wire [Y_WIDTH-1:0] got;

    `KERNEL reference (
        .clk   (clk),
        .rst_n (rst_n),
        .a     (a),
        .b     (b),
        .y     (expected)
    );

    `KERNEL_NETLIST netlist (
        .clk   (clk),
        .rst_n (rst_n),
        .a     (a),
        .b     (b),
        .y     (got)
    );

    //------------------------------------------------------------------
    // Operands
    //------------------------------------------------------------------

    integer seed;

    // One operand in eight is an extreme value, so that every carry
    // chain and sign bit is driven to its ends.
    function [WIDTH-1:0] operand (input integer draw, input integer pick);
        reg [WIDTH-1:0] value;
        begin
            value = {(WIDTH + 31) / 32 {draw}};
            if ((pick & 7) == 0) begin
                case ((pick >> 3) & 3)
                    0: value = {WIDTH{1'b0}};
                    1: value = {WIDTH{1'b1}};
                    2: value = {1'b1, {WIDTH - 1{1'b0}}};
                    3: value = {1'b0, {WIDTH - 1{1'b1}}};
                endcase
            end
            operand = value;
        end
    endfunction

    //------------------------------------------------------------------
    // Run
    //------------------------------------------------------------------

    integer cycle;
    integer checked;
    integer mismatches;

    // A comparison with !== counts an X or Z bit as a mismatch
    initial begin
        seed       = SEED;
        checked    = 0;
        mismatches = 0;
        clk        = 1'b0;
        rst_n      = 1'b0;
        a          = {WIDTH{1'b0}};
        b          = {WIDTH{1'b0}};

        #(PERIOD);
        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            rst_n = (cycle != RESET_CYCLE);
            a     = operand($random(seed), $random(seed));
            b     = operand($random(seed), $random(seed));
            #(PERIOD / 2.0 - LEAD);
            if (got !== expected) begin
                mismatches = mismatches + 1;
                $display("kernel_tb: mismatch, cycle %0d, expected y %0h, got %0h", cycle, expected, got);
            end
            checked = checked + 1;
            #(LEAD);
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
        end

        $display("kernel_tb: cycles %0d of %0d, mismatches %0d", checked, CYCLES, mismatches);
        $finish;
    end

endmodule
