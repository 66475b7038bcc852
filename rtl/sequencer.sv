module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic tm,
    input  logic pg,
    output logic en,
    output logic timeout,
    output logic scan_out
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       tm_meta, tm_sync;
    logic       pg_meta, pg_sync;
    logic [1:0] pg_filled;
    logic       pg_low_seen;
    logic       running;
    logic [7:0] count;
    logic [7:0] frame;
    logic [3:0] frame_left;
    logic       start, pg_rose, count_full, stop;

    // reset release synchroniser
    // rst_n clears every register at once, and its release reaches them on the
    // second clock after it, so that no register leaves reset near a clock edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_comb begin
        start      = tm_sync && !en;
        pg_rose    = pg_low_seen && pg_sync;
        count_full = count == 8'd255;
        stop       = running && en && (pg_rose || count_full);
    end

    // tm synchroniser and enable
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tm_meta <= 1'b0;
            tm_sync <= 1'b0;
            en      <= 1'b0;
        end else begin
            tm_meta <= tm;
            tm_sync <= tm_meta;
            en      <= tm_sync;
        end
    end

    // pg synchroniser, cleared while en is low
    // pg_filled marks the samples taken since en rose. Only those can arm
    // the stop, so a pg left high by the previous run never ends a count.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pg_meta     <= 1'b0;
            pg_sync     <= 1'b0;
            pg_filled   <= 2'b00;
            pg_low_seen <= 1'b0;
        end else if (!en) begin
            pg_meta     <= 1'b0;
            pg_sync     <= 1'b0;
            pg_filled   <= 2'b00;
            pg_low_seen <= 1'b0;
        end else begin
            pg_meta     <= pg;
            pg_sync     <= pg_meta;
            pg_filled   <= {pg_filled[0], 1'b1};
            pg_low_seen <= pg_low_seen || (pg_filled[1] && !pg_sync);
        end
    end

    // wake-up count
    // The count holds at zero until the synchroniser is full, which takes
    // its two clocks of latency off the result.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            running <= 1'b0;
            count   <= 8'd0;
            timeout <= 1'b0;
        end else if (start) begin
            running <= 1'b1;
            count   <= 8'd0;
            timeout <= 1'b0;
        end else if (!en) begin
            running <= 1'b0;
        end else if (stop) begin
            running <= 1'b0;
            timeout <= !pg_rose;
        end else if (running && pg_filled[1]) begin
            count <= count + 8'd1;
        end
    end

    // scan frame
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            frame      <= 8'd0;
            frame_left <= 4'd0;
            scan_out   <= 1'b0;
        end else if (start) begin
            frame_left <= 4'd0;
            scan_out   <= 1'b0;
        end else if (stop) begin
            frame      <= count;
            frame_left <= 4'd8;
            scan_out   <= 1'b1;
        end else if (frame_left != 4'd0) begin
            frame      <= {frame[6:0], 1'b0};
            frame_left <= frame_left - 4'd1;
            scan_out   <= frame[7];
        end else begin
            scan_out <= 1'b0;
        end
    end

endmodule
