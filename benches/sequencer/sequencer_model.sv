`timescale 1ns / 1ps

// Reference model of the sequencer, one step a clock. It keeps each run as a
// list of pg samples and takes the latency off the clocks elapsed, as the
// count is stated in moire-rail architecture (Ports), where the RTL instead
// holds its count at zero until the synchroniser is full.
module sequencer_model #(
    parameter int SYNC_STAGES = 2,
    parameter int COUNT_LIMIT = 255
) (
    input  logic clk,
    input  logic rst_n,
    input  logic tm,
    input  logic pg,
    output bit   en,
    output bit   timeout,
    output bit   scan_out
);

    // The stop is decided on the clock after the second synchroniser stage,
    // and a pg first sampled high on clock k rose during clock k - 1.
    localparam int LATENCY = SYNC_STAGES + 1;

    bit tm_stages[SYNC_STAGES];
    bit released_once, released;
    bit counting;
    int elapsed;
    bit pg_samples[$];
    bit frame[$];

    function automatic int wake_count();
        return elapsed > LATENCY ? elapsed - LATENCY : 0;
    endfunction

    // synchronised pg high after a synchronised low, both from this run
    function automatic bit pg_rose();
        int newest = elapsed - 1 - SYNC_STAGES;
        bit low_before = 0;
        if (newest < 1)
            return 0;
        for (int index = 0; index < newest; index++)
            low_before |= !pg_samples[index];
        return low_before && pg_samples[newest];
    endfunction

    task automatic stop_run();
        int value = wake_count();
        timeout = !pg_rose();
        frame.delete();
        frame.push_back(1'b1);
        for (int bit_index = 7; bit_index >= 0; bit_index--)
            frame.push_back(value[bit_index]);
        counting = 0;
    endtask

    task automatic step();
        bit en_before = en;
        bit en_after = tm_stages[SYNC_STAGES - 1];
        bit start = en_after && !en_before;

        // run
        if (start) begin
            counting = 1;
            elapsed = 0;
            timeout = 0;
            pg_samples.delete();
            frame.delete();
        end else if (!en_before) begin
            counting = 0;
        end else if (counting) begin
            elapsed++;
            pg_samples.push_back(pg);
            if (pg_rose() || wake_count() == COUNT_LIMIT)
                stop_run();
        end

        // scan line
        scan_out = frame.size() != 0 ? frame.pop_front() : 1'b0;

        // tm synchroniser and en
        en = en_after;
        for (int stage = SYNC_STAGES - 1; stage > 0; stage--)
            tm_stages[stage] = tm_stages[stage - 1];
        tm_stages[0] = tm;
    endtask

    task automatic clear();
        foreach (tm_stages[stage])
            tm_stages[stage] = 1'b0;
        counting = 0;
        elapsed = 0;
        pg_samples.delete();
        frame.delete();
        en = 0;
        timeout = 0;
        scan_out = 0;
    endtask

    // a release of rst_n takes effect two clocks after it
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            released_once = 0;
            released = 0;
            clear();
        end else if (!released) begin
            released = released_once;
            released_once = 1;
            clear();
        end else begin
            step();
        end

endmodule
