// =============================================================================
// model_bench.sv  Drives the model with inputs from a file
// =============================================================================

`timescale 1ns / 1ps

module model_bench;
    real        vinp = 0.6;
    real        vinn = 0.6;
    real        vref = 0.9;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic [9:0] dout;
    logic       done;

    sar_adc_model adc (
        .vinp  (vinp),
        .vinn  (vinn),
        .vref  (vref),
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .dout  (dout),
        .done  (done)
    );

    // 150 MHz
    always #(10.0 / 3.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Inputs, one "vinp vinn" pair a conversion
    // -------------------------------------------------------------------------
    // The next pair is applied 1 ns after each sampling instant, so the model
    // has read the previous one. SAMPLE settling from unknown at reset is no
    // sampling instant.
    real inputs_p [$];
    real inputs_n [$];
    int  codes_file;
    int  rail_file = 0;
    int  taken = 0;
    int  written = 0;
    bit  started = 1'b0;

    task automatic next_input();
        if (taken < inputs_p.size()) begin
            vinp = inputs_p[taken];
            vinn = inputs_n[taken];
        end
        taken++;
    endtask

    always @(negedge adc.sample) begin
        if (started) #1 next_input();
    end

    always @(posedge done) begin
        #1 $fdisplay(codes_file, "%0d", dout);
        written++;
        if (written == inputs_p.size()) begin
            $fclose(codes_file);
            if (rail_file != 0) $fclose(rail_file);
            $finish;
        end
    end

    // -------------------------------------------------------------------------
    // Rail trace
    // -------------------------------------------------------------------------
    // With +rail=FILE, one line a decision: conversion, decision, comparison
    // and VREFR, read just after the model has decided.
    int conversion = -1;
    int decision = 0;

    always @(negedge adc.sample) if (started) begin
        conversion++;
        decision = 0;
    end

    always @(posedge adc.cmp_clk) if (rail_file != 0 && conversion >= 0) begin
        #0.001;
        $fdisplay(rail_file, "%0d %0d %0d %.7f", conversion, decision, adc.comparison, adc.rail_volts);
        decision++;
    end

    // -------------------------------------------------------------------------
    // Start
    // -------------------------------------------------------------------------
    initial begin
        string inputs_path;
        string codes_path;
        string rail_path;
        int    file;
        real   positive;
        real   negative;

        if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "bench: no +inputs=FILE");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "bench: no +codes=FILE");
        file = $fopen(inputs_path, "r");
        if (file == 0) $fatal(1, "bench: cannot open %s", inputs_path);
        while ($fscanf(file, "%f %f\n", positive, negative) == 2) begin
            inputs_p.push_back(positive);
            inputs_n.push_back(negative);
        end
        if (!$feof(file)) $fatal(1, "bench: unreadable line in %s", inputs_path);
        $fclose(file);
        if (inputs_p.size() == 0) $fatal(1, "bench: no inputs in %s", inputs_path);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "bench: cannot write %s", codes_path);
        if ($value$plusargs("rail=%s", rail_path)) begin
            rail_file = $fopen(rail_path, "w");
            if (rail_file == 0) $fatal(1, "bench: cannot write %s", rail_path);
        end
        next_input();

        // a clean reset edge, then wake-up and conversions
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        started = 1'b1;

        // 15 cycles a conversion after at most 60 cycles of wake-up
        #((inputs_p.size() * 15 + 200) * 20.0 / 3.0);
        $fatal(1, "bench: %0d of %0d codes after the time limit", written, inputs_p.size());
    end
endmodule
