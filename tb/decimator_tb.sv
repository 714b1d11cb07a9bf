// ---------------------------------------------------------------------------
// decimator_tb.sv   self-checking bench of the sinc-cubed decimator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module decimator_tb;

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------

    localparam real    PERIOD     = 78.125;
    localparam int     RATIO      = 128;
    localparam int     TAPS       = 3 * (RATIO - 1) + 1;
    localparam int     LATENCY    = 3;
    localparam int     PHASE      = 2;
    localparam int     DEPTH      = 1 << 20;
    localparam longint FULL_SCALE = 64'sd1 << 21;
    localparam int     SHOWN      = 10;

    // Named seed of the restart stream
    localparam logic [31:0] RESTART_SEED = 32'h0bad_5eed;

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------

    logic               clk = 1'b0;
    logic               rst_n;
    logic               bs;
    logic signed [22:0] data;
    logic               valid;

    sinc3_decimator dut (
        .clk   (clk),
        .rst_n (rst_n),
        .bs    (bs),
        .data  (data),
        .valid (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Reference
    // -----------------------------------------------------------------------

    // Direct convolution of the +-1 bits with the sinc-cubed impulse
    // response, in 64-bit integers. Bits before a reset count as 0, which is
    // what cleared integrators and combs hold, so the fill words after every
    // reset are compared too.
    longint response [0:TAPS-1];
    byte    history  [0:DEPTH-1];
    int     edges;
    logic [31:0] lfsr;

    int failures        = 0;
    int checked_words   = 0;
    int unknown_outputs = 0;
    int case_index      = -1;
    bit armed           = 1'b0;

    task automatic fail(input string message);
        if (failures < SHOWN)
            $display("decimator_tb: case %0d, edge %0d: %s", case_index, edges, message);
        failures++;
    endtask

    // Box of 128 ones convolved with itself twice
    task automatic build_response();
        longint box [0:TAPS-1];
        longint once [0:TAPS-1];
        longint total;

        for (int k = 0; k < TAPS; k++) begin
            box[k]  = (k < RATIO) ? 1 : 0;
            once[k] = 0;
        end
        for (int k = 0; k < TAPS; k++)
            for (int j = 0; j <= k; j++)
                once[k] += box[j] * box[k - j];
        total = 0;
        for (int k = 0; k < TAPS; k++) begin
            response[k] = 0;
            for (int j = 0; j <= k; j++)
                response[k] += once[j] * box[k - j];
            total += response[k];
        end

        // Known answers of the reference itself
        if (total != FULL_SCALE)
            fail($sformatf("reference gain is %0d, not 2^21", total));
        if (response[0] != 1 || response[TAPS - 1] != 1 || response[TAPS / 2] != 12288)
            fail("reference impulse response has the wrong shape");
    endtask

    function automatic longint expected_word(input int newest);
        longint sum = 0;
        for (int k = 0; k < TAPS; k++)
            if (newest - k >= 0)
                sum += response[k] * history[newest - k];
        return sum;
    endfunction

    // -----------------------------------------------------------------------
    // Monitor of the bits that the decimator takes
    // -----------------------------------------------------------------------

    always @(negedge rst_n) edges = 0;

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            if (edges >= DEPTH) begin
                $fatal(1, "decimator_tb: more than %0d bits without a reset", DEPTH);
            end else if (bs === 1'b1 || bs === 1'b0) begin
                history[edges] = bs ? 1 : -1;
            end else begin
                history[edges] = 0;
                if (armed)
                    fail("bs is unknown at a rising edge out of reset");
            end
            edges = edges + 1;
        end else begin
            edges = 0;
        end
    end

    // -----------------------------------------------------------------------
    // Output checks, half a period after each rising edge
    // -----------------------------------------------------------------------

    always @(negedge clk) begin
        if (armed) begin
            for (int b = 0; b < 23; b++)
                if (data[b] !== 1'b0 && data[b] !== 1'b1)
                    unknown_outputs++;
            if (valid !== 1'b0 && valid !== 1'b1)
                unknown_outputs++;

            if (rst_n === 1'b0) begin
                if (valid !== 1'b0 || data !== '0)
                    fail("outputs are not cleared in reset");
            end else if (rst_n === 1'b1 && edges > 0) begin
                check_edge(edges - 1);
            end
        end
    end

    task automatic check_edge(input int last);
        bit     strobe;
        longint want;
        longint got;

        strobe = (last % RATIO) == PHASE;
        if (valid !== strobe) begin
            fail($sformatf("valid is %b, expected %b", valid, strobe));
        end else if (strobe) begin
            want = (last >= LATENCY) ? expected_word(last - LATENCY) : 0;
            got  = data;
            checked_words++;
            if (got != want)
                fail($sformatf("word %0d is %0d, expected %0d", last / RATIO, got, want));
        end
    endtask

    // -----------------------------------------------------------------------
    // Stimulus, a quarter period after each rising edge
    // -----------------------------------------------------------------------

    task automatic next_edge();
        @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic drive_bit(input logic value);
        bs = value;
        next_edge();
    endtask

    task automatic hold_reset(input int count);
        rst_n = 1'b0;
        repeat (count) next_edge();
        rst_n = 1'b1;
    endtask

    // Extra edges so that the strobe of the last word comes out. One more
    // than the latency, because the check half a period after the strobe
    // would otherwise fall into the next reset.
    task automatic flush();
        repeat (LATENCY + 1) next_edge();
    endtask

    // Bits from a 32-bit Galois LFSR
    task automatic drive_random(input int count);
        repeat (count) begin
            lfsr = {1'b0, lfsr[31:1]} ^ (lfsr[0] ? 32'h8020_0003 : 32'h0);
            drive_bit(lfsr[0]);
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    string  stimulus;
    int     file;
    int     character;
    int     line;
    int     unknown_before;

    initial begin
        build_response();

        if (!$value$plusargs("stimulus=%s", stimulus))
            $fatal(1, "decimator_tb: no +stimulus=FILE given");
        file = $fopen(stimulus, "r");
        if (file == 0)
            $fatal(1, "decimator_tb: cannot open %s", stimulus);

        // Reset from unknown state
        // Reset and input start unknown for a few edges, so every register
        // is x before reset is asserted, and bs stays x through reset.
        rst_n = 1'bx;
        bs    = 1'bx;
        repeat (4) next_edge();
        unknown_before = 0;
        for (int b = 0; b < 23; b++)
            if (data[b] !== 1'b0 && data[b] !== 1'b1)
                unknown_before++;
        if (unknown_before == 0)
            fail("outputs are known before the first reset, so the reset test proves nothing");
        armed = 1'b1;
        hold_reset(3);
        bs = 1'b0;

        // Cases, each after its own reset
        // 'C' starts a case; the bench script writes only 'C', '0', '1' and
        // whitespace, and anything else is refused here too.
        line = 1;
        character = $fgetc(file);
        while (character != -1) begin
            case (character)
                "C": begin
                    if (case_index >= 0)
                        flush();
                    case_index++;
                    hold_reset(2);
                end
                "0", "1": begin
                    if (case_index < 0)
                        $fatal(1, "decimator_tb: %s line %0d: bits before the first case",
                               stimulus, line);
                    drive_bit(character == "1");
                end
                "\n": line++;
                " ", "\t", "\r": ;
                default:
                    $fatal(1, "decimator_tb: %s line %0d: unexpected character code %0d",
                           stimulus, line, character);
            endcase
            character = $fgetc(file);
        end
        $fclose(file);
        if (case_index < 0)
            $fatal(1, "decimator_tb: %s holds no case", stimulus);
        flush();

        // Restarts in the middle of a stream
        case_index++;
        lfsr = RESTART_SEED;
        hold_reset(1);
        drive_random(700);

        // Reset for one edge, mid-word
        hold_reset(1);
        drive_random(400);

        // Reset while valid is high
        while (((edges - 1) % RATIO) != PHASE)
            drive_random(1);
        hold_reset(2);
        drive_random(600);

        // Reset pulse between two edges
        #(PERIOD / 8);
        rst_n = 1'b0;
        #(PERIOD / 4);
        rst_n = 1'b1;
        next_edge();
        drive_random(500);
        flush();

        $display("decimator_tb summary: failures = %0d checked_words = %0d unknown_outputs = %0d",
                 failures, checked_words, unknown_outputs);
        $finish;
    end

endmodule
