`timescale 1ns / 1ps

// Self-checking bench of the sinc3 decimator against words computed in Python.
module decimator_tb;
    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic        din = 1'b0;
    logic [18:0] word;
    logic        valid;

    sinc3_decimator dut (.clk(clk), .rst(rst), .din(din), .word(word), .valid(valid));

    always #3906.25 clk = ~clk;

    bit bits[$];
    int expected[$];
    int failures = 0;
    int checked = 0;

    // OUTPUT CHECK
    // Outputs change at rising edges and are read at falling ones.
    always @(negedge clk) begin
        if (!rst) begin
            if (valid === 1'b1) begin
                if (checked >= expected.size()) begin
                    failures++;
                    $display("word %0d is %0d, beyond the %0d expected", checked, word, expected.size());
                end else if (word !== expected[checked]) begin
                    failures++;
                    if (failures <= 10)
                        $display("word %0d is %0d, expected %0d", checked, word, expected[checked]);
                end
                checked++;
            end else if (valid !== 1'b0) begin
                failures++;
                if (failures <= 10)
                    $display("valid is %b after word %0d", valid, checked);
            end
        end
    end

    initial begin
        string bits_path, words_path;
        int file, status;
        integer value;

        // INPUT FILES
        if (!$value$plusargs("bits=%s", bits_path))
            $fatal(1, "no +bits=FILE");
        if (!$value$plusargs("words=%s", words_path))
            $fatal(1, "no +words=FILE");

        file = $fopen(bits_path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", bits_path);
        status = $fscanf(file, "%d", value);
        while (status == 1) begin
            if (value !== 0 && value !== 1)
                $fatal(1, "%s: bit %0d is %0d", bits_path, bits.size(), value);
            bits.push_back(value[0]);
            status = $fscanf(file, "%d", value);
        end
        if (!$feof(file))
            $fatal(1, "%s: unreadable after bit %0d", bits_path, bits.size());
        $fclose(file);

        file = $fopen(words_path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", words_path);
        status = $fscanf(file, "%d", value);
        while (status == 1) begin
            if (^value === 1'bx)
                $fatal(1, "%s: word %0d is unknown", words_path, expected.size());
            expected.push_back(value);
            status = $fscanf(file, "%d", value);
        end
        if (!$feof(file))
            $fatal(1, "%s: unreadable after word %0d", words_path, expected.size());
        $fclose(file);
        if (bits.size() == 0 || expected.size() == 0)
            $fatal(1, "%0d bits and %0d words read", bits.size(), expected.size());

        // STIMULUS
        // din moves at falling edges, as the comparator's output does, so the first rising
        // edge with rst low takes bit 0.
        repeat (4) @(negedge clk);
        rst = 1'b0;
        din = bits[0];
        for (int index = 1; index < bits.size(); index++) begin
            @(negedge clk);
            din = bits[index];
        end
        repeat (4) @(negedge clk);

        if (checked < expected.size())
            failures += expected.size() - checked;
        $display("failures = %0d", failures);
        $display("words_checked = %0d", checked < expected.size() ? checked : expected.size());
        $finish;
    end
endmodule
