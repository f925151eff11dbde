// Sinc3 decimator by 64 for the modulator's bit stream.
module sinc3_decimator (
    input  logic        clk,   // modulator clock, 128 kHz
    input  logic        rst,   // synchronous, active high
    input  logic        din,   // taken at the rising clk edge, 1 is +full scale; bit 0 is taken at the first rising edge with rst low
    output logic [18:0] word,  // unsigned, 262144 for a stream of all ones
    output logic        valid  // high for one cycle from the rising edge that takes bit (k + 3) * 64 - 1 and loads word k
);

    localparam int DECIMATION = 64;
    localparam int WIDTH = 19;

    // The modulator's comparator decides at the end of phase 1, near the falling clk edge,
    // so din is taken half a period later at the rising edge.

    // INTEGRATORS
    // Each stage adds the new value of the one before it, so integrator 3 holds the sum up
    // to the bit just taken and the word at a boundary has no pipeline offset. Wrap-around
    // in 19 bits is expected and cancels in the differentiators.
    logic [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic [WIDTH-1:0] next1, next2, next3;

    assign next1 = integrator1 + WIDTH'(din);
    assign next2 = integrator2 + next1;
    assign next3 = integrator3 + next2;

    always_ff @(posedge clk) begin
        if (rst) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= next1;
            integrator2 <= next2;
            integrator3 <= next3;
        end
    end

    // DECIMATION COUNT
    logic [5:0] phase;
    logic       boundary;
    logic [1:0] words_seen;  // saturates at 2, so the two partial words are dropped

    assign boundary = (phase == 6'(DECIMATION - 1));

    always_ff @(posedge clk) begin
        if (rst) begin
            phase <= '0;
            words_seen <= '0;
        end else begin
            phase <= phase + 6'd1;
            if (boundary && words_seen != 2'd2)
                words_seen <= words_seen + 2'd1;
        end
    end

    // DIFFERENTIATORS
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] difference1, difference2, difference3;

    assign difference1 = next3 - delay1;
    assign difference2 = difference1 - delay2;
    assign difference3 = difference2 - delay3;

    always_ff @(posedge clk) begin
        if (rst) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            word <= '0;
            valid <= 1'b0;
        end else begin
            valid <= boundary && words_seen == 2'd2;
            if (boundary) begin
                delay1 <= next3;
                delay2 <= difference1;
                delay3 <= difference2;
                word <= difference3;
            end
        end
    end

endmodule
