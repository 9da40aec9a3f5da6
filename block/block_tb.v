//======================================================================
// block_tb.v    Exhaustive self-checking bench of the test block
//======================================================================

`timescale 1ns/1ps

module block_tb;

    // Clock period in ns, which block/simulate.tcl takes from the SDC
    parameter real PERIOD = 5.0;

    localparam integer ADDER_VECTORS      = 1 << 17;
    localparam integer MULTIPLIER_VECTORS = 1 << 8;
    localparam integer LATENCY            = 2;

    // Inputs change at the falling edge and outputs are sampled this
    // long before the rising edge, after every specify delay settles.
    localparam real LEAD = PERIOD / 20.0;

    //------------------------------------------------------------------
    // Design under test
    //------------------------------------------------------------------

    reg        clk;
    reg  [7:0] adder_a;
    reg  [7:0] adder_b;
    reg        adder_ci;
    reg  [3:0] multiplier_a;
    reg  [3:0] multiplier_b;
    wire [8:0] adder_sum;
    wire [7:0] multiplier_product;

    scaddle_block dut (
        .clk                (clk),
        .adder_a            (adder_a),
        .adder_b            (adder_b),
        .adder_ci           (adder_ci),
        .adder_sum          (adder_sum),
        .multiplier_a       (multiplier_a),
        .multiplier_b       (multiplier_b),
        .multiplier_product (multiplier_product)
    );

    //------------------------------------------------------------------
    // Vectors
    //------------------------------------------------------------------

    // Vector n drives the adder with n and the multiplier with n
    // modulo 256, so the multiplier vectors repeat 512 times.
    task apply (input integer vector);
        begin
            {adder_ci, adder_b, adder_a} = vector[16:0];
            {multiplier_b, multiplier_a} = vector[7:0];
        end
    endtask

    //------------------------------------------------------------------
    // Checks
    //------------------------------------------------------------------

    reg     adder_seen      [0:ADDER_VECTORS - 1];
    reg     multiplier_seen [0:MULTIPLIER_VECTORS - 1];
    integer adder_checked;
    integer multiplier_checked;
    integer mismatches;

    // A comparison with !== counts an X or Z bit as a mismatch
    task check (input integer vector);
        reg [7:0] a;
        reg [7:0] b;
        reg       ci;
        reg [3:0] x;
        reg [3:0] y;
        reg [8:0] sum;
        reg [7:0] product;
        begin
            {ci, b, a} = vector[16:0];
            {y, x}     = vector[7:0];
            sum        = a + b + ci;
            product    = x * y;

            if (adder_sum !== sum) begin
                mismatches = mismatches + 1;
                $display("block_tb: mismatch, adder_a %0d adder_b %0d adder_ci %0d, expected adder_sum %0d, got %0d (%b)",
                         a, b, ci, sum, adder_sum, adder_sum);
            end
            if (multiplier_product !== product) begin
                mismatches = mismatches + 1;
                $display("block_tb: mismatch, multiplier_a %0d multiplier_b %0d, expected multiplier_product %0d, got %0d (%b)",
                         x, y, product, multiplier_product, multiplier_product);
            end

            if (!adder_seen[vector[16:0]]) begin
                adder_seen[vector[16:0]] = 1'b1;
                adder_checked = adder_checked + 1;
            end
            if (!multiplier_seen[vector[7:0]]) begin
                multiplier_seen[vector[7:0]] = 1'b1;
                multiplier_checked = multiplier_checked + 1;
            end
        end
    endtask

    //------------------------------------------------------------------
    // Run
    //------------------------------------------------------------------

    string  vcd;
    integer cycle;
    integer index;

    initial begin
        adder_checked      = 0;
        multiplier_checked = 0;
        mismatches         = 0;
        for (index = 0; index < ADDER_VECTORS; index = index + 1)
            adder_seen[index] = 1'b0;
        for (index = 0; index < MULTIPLIER_VECTORS; index = index + 1)
            multiplier_seen[index] = 1'b0;

        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(0, dut);
        end

        // Cycle n starts at a falling edge, and the result of vector n
        // is sampled before the rising edge of cycle n + 2.
        clk = 1'b0;
        for (cycle = 0; cycle < ADDER_VECTORS + LATENCY; cycle = cycle + 1) begin
            if (cycle < ADDER_VECTORS)
                apply(cycle);
            #(PERIOD / 2.0 - LEAD);
            if (cycle >= LATENCY)
                check(cycle - LATENCY);
            #(LEAD);
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
        end

        $display("block_tb: adder %0d of %0d, multiplier %0d of %0d, mismatches %0d",
                 adder_checked, ADDER_VECTORS, multiplier_checked, MULTIPLIER_VECTORS, mismatches);
        $finish;
    end

endmodule
