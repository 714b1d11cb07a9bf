// ---------------------------------------------------------------------------
// decimator_impulse_tb.sv   single-bit flips for the decimator impulse response
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator_impulse_tb;

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------

    localparam real PERIOD  = 78.125;
    localparam int  LATENCY = 3;

    // -----------------------------------------------------------------------
    // Two decimators, one on a background of zeros, one with flipped bits
    // -----------------------------------------------------------------------

    logic               clk = 1'b0;
    logic               rst_n;
    logic               bs_base;
    logic               bs_flip;
    logic signed [22:0] data_base;
    logic signed [22:0] data_flip;
    logic               valid_base;
    logic               valid_flip;

    sinc3_decimator base (
        .clk   (clk),
        .rst_n (rst_n),
        .bs    (bs_base),
        .data  (data_base),
        .valid (valid_base)
    );

    sinc3_decimator flip (
        .clk   (clk),
        .rst_n (rst_n),
        .bs    (bs_flip),
        .data  (data_flip),
        .valid (valid_flip)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Words, half a period after each rising edge
    // -----------------------------------------------------------------------

    int words           = 0;
    int unknown_outputs = 0;
    int valid_mismatch  = 0;
    bit armed           = 1'b0;

    // Each signal is tested on its own, because Icarus 13 gives 1 for
    // $isunknown of a concatenation even when every bit is known.
    always @(negedge clk) begin
        if (armed) begin
            if ($isunknown(valid_base) || $isunknown(valid_flip)) begin
                unknown_outputs++;
            end else if (valid_base !== valid_flip) begin
                valid_mismatch++;
            end else if (valid_base) begin
                if ($isunknown(data_base) || $isunknown(data_flip)) begin
                    unknown_outputs++;
                    $display("word %0d x x", words);
                end else begin
                    $display("word %0d %0d %0d", words, data_base, data_flip);
                end
                words++;
            end
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus, a quarter period after each rising edge
    // -----------------------------------------------------------------------

    int start;
    int spacing;
    int flips;
    int bits;
    int next_flip;

    task automatic next_edge();
        @(posedge clk);
        #(PERIOD / 4);
    endtask

    initial begin
        if (!$value$plusargs("start=%d", start) || !$value$plusargs("spacing=%d", spacing) ||
            !$value$plusargs("flips=%d", flips) || !$value$plusargs("bits=%d", bits))
            $fatal(1, "decimator_impulse_tb: +start, +spacing, +flips and +bits are needed");
        if (start < 0 || spacing < 1 || flips < 1 || bits < start + spacing * flips)
            $fatal(1, "decimator_impulse_tb: flips do not fit in %0d bits", bits);

        // Reset is asserted after the first edge, because a change at time 0
        // can come before the decimator's process waits on negedge rst_n.
        rst_n   = 1'bx;
        bs_base = 1'b0;
        bs_flip = 1'b0;
        next_edge();
        rst_n = 1'b0;
        repeat (2) next_edge();
        armed = 1'b1;
        rst_n = 1'b1;

        // Bit 0 is taken at the first rising edge out of reset
        next_flip = 0;
        for (int index = 0; index < bits; index++) begin
            if (next_flip < flips && index == start + spacing * next_flip) begin
                bs_flip = 1'b1;
                next_flip++;
            end else begin
                bs_flip = 1'b0;
            end
            next_edge();
        end
        bs_flip = 1'b0;
        repeat (LATENCY + 1) next_edge();

        $display({"decimator_impulse_tb summary: words = %0d unknown_outputs = %0d ",
                  "valid_mismatch = %0d"}, words, unknown_outputs, valid_mismatch);
        $finish;
    end

endmodule
