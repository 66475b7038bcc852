`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD = 20.0;
    localparam int  RESET_CLOCKS = 8;
    localparam int  IDLE_CLOCKS = 32;
    localparam int  WAKE_CLOCKS = 12;
    localparam int  RUN_CLOCKS = 40;

    // every input starts at x, and nothing in the design has an initial value
    logic clk, rst_n, tm, pg;
    logic en, timeout, scan_out;

    int  unknown_outputs = 0;
    int  samples = 0;
    bit  watching = 0;
    bit  clock_running = 0;

    sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .tm       (tm),
        .pg       (pg),
        .en       (en),
        .timeout  (timeout),
        .scan_out (scan_out)
    );

    always #(PERIOD / 2)
        if (clock_running)
            clk = !clk;

    task automatic sample();
        logic [2:0] outputs;
        outputs = {en, timeout, scan_out};
        foreach (outputs[index]) begin
            samples++;
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown_outputs++;
        end
    endtask

    // each output bit, shortly after both edges of every clock
    always @(clk)
        if (watching) begin
            #1;
            sample();
        end

    initial begin
        // unknown inputs, no clock
        #5;
        if ({en, timeout, scan_out} !== 3'bxxx)
            $fatal(1, "outputs are %b before any clock or reset, so the registers have initial values and an unknown can't be seen",
                   {en, timeout, scan_out});

        // reset asserted with tm and pg still unknown
        // The clock starts only now, because clocking x through the design
        // first would let if (x) take its else branch and hide a register
        // that reset misses.
        rst_n = 1'b0;
        watching = 1;
        #1;
        sample();
        clk = 1'b0;
        clock_running = 1;
        repeat (RESET_CLOCKS) @(posedge clk);
        tm = 1'b0;
        pg = 1'b0;
        repeat (2) @(posedge clk);
        #7;
        rst_n = 1'b1;

        // idle, then one wake-up with its frame and tm dropped again
        repeat (IDLE_CLOCKS) @(posedge clk);
        #7;
        tm = 1'b1;
        repeat (WAKE_CLOCKS) @(posedge clk);
        #3;
        pg = 1'b1;
        repeat (RUN_CLOCKS) @(posedge clk);
        #7;
        tm = 1'b0;
        repeat (IDLE_CLOCKS) @(posedge clk);
        #3;
        pg = 1'b0;
        repeat (4) @(posedge clk);
        watching = 0;
        #2;

        if (samples < 3 * 2 * (RESET_CLOCKS + IDLE_CLOCKS + WAKE_CLOCKS + RUN_CLOCKS + IDLE_CLOCKS))
            $fatal(1, "only %0d output samples were taken", samples);
        $display("%0d output samples after reset asserted", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
