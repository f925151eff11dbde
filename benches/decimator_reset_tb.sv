`timescale 1ns / 1ps

// Reset test of the sinc3 decimator: no output bit may be unknown once rst is released.
module decimator_reset_tb;
    localparam int CYCLES = 400;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        din = 1'bx;
    logic [18:0] word;
    logic        valid;
    logic [19:0] outputs;
    int          seed = 7;
    int          unknown = 0;

    sinc3_decimator dut (.clk(clk), .rst(rst), .din(din), .word(word), .valid(valid));

    always #3906.25 clk = ~clk;

    assign outputs = {valid, word};

    initial begin
        // RESET
        // din is unknown for the first reset cycles and takes random bits after them
        repeat (2) @(negedge clk);
        repeat (3) begin
            din = $random(seed);
            @(negedge clk);
        end
        rst = 1'b0;
        din = $random(seed);

        // RUN
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk);
            for (int index = 0; index < $bits(outputs); index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    unknown++;
            din = $random(seed);
        end

        $display("unknown_outputs = %0d", unknown);
        $display("cycles_checked = %0d", CYCLES);
        $finish;
    end
endmodule
