// ---------------------------------------------------------------------------
// sinc3_decimator.sv   sinc-cubed decimator of the bitstream by 128
// ---------------------------------------------------------------------------

module sinc3_decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bs,
    output logic signed [22:0] data,
    output logic               valid
);

    // Width is 2 bits for the +-1 input plus 3 log2(128) = 21 bits of gain,
    // so +2^21 at full scale fits. The integrators wrap, and the combs undo
    // the wrap exactly because every word lies within the 23-bit range.
    localparam int WIDTH = 23;
    localparam int PHASE = 2;

    localparam logic signed [WIDTH-1:0] PLUS_ONE  = 1;
    localparam logic signed [WIDTH-1:0] MINUS_ONE = -1;

    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic        [6:0]       phase;
    logic                    take;

    assign sample = bs ? PLUS_ONE : MINUS_ONE;

    // Integrators at the bit rate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + sample;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // Word phase
    // The word is taken when integrator3 holds every bit up to three clocks
    // back, so word m ends on bit 128 m - 1 after reset and word 0 is zero.
    assign take = phase == 7'(PHASE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
        end else begin
            phase <= phase + 7'd1;
        end
    end

    // Combs at the word rate
    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= take;
            if (take) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3;
            end
        end
    end

endmodule
