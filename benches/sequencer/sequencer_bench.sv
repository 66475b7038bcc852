`timescale 1ns / 1ps

module sequencer_bench;

    localparam real PERIOD = 20.0;
    localparam int  PERIOD_PS = 20000;
    localparam int  FIRST_EDGE_PS = 10000;
    localparam int  DEFAULT_SEED = 1;
    localparam int  DEFAULT_RUNS = 400;
    localparam int  COUNT_LIMIT = 255;
    localparam int  EN_WAIT_CLOCKS = 8;
    localparam int  FRAME_WAIT_CLOCKS = 300;
    localparam int  SHOWN_MESSAGES = 30;

    // a pg later than this many clocks after en times out
    localparam real LAST_COUNTED_CLOCKS = 256.0;

    typedef enum int {CLEAN, SHORT, LATE, GLITCH, NEVER, ABORT, RESET_COUNT, RESET_FRAME, KINDS} kind_t;

    logic clk = 1'b0;
    logic rst_n;
    logic tm = 1'b0;
    logic pg = 1'b0;
    logic en, timeout, scan_out;
    bit   model_en, model_timeout, model_scan_out;

    int unsigned seed;
    int unsigned state;
    int runs;
    int failures = 0;
    int mismatches = 0;
    int unknowns = 0;
    int messages = 0;
    int compared = 0;
    int kind_runs[KINDS];

    sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .tm       (tm),
        .pg       (pg),
        .en       (en),
        .timeout  (timeout),
        .scan_out (scan_out)
    );

    sequencer_model model (
        .clk      (clk),
        .rst_n    (rst_n),
        .tm       (tm),
        .pg       (pg),
        .en       (model_en),
        .timeout  (model_timeout),
        .scan_out (model_scan_out)
    );

    always #(PERIOD / 2) clk = !clk;

    function automatic void fail(input string text);
        failures++;
        if (messages++ < SHOWN_MESSAGES)
            $display("failed at %0.3f ns: %s", $realtime, text);
    endfunction

    // comparison with the model
    task automatic compare(input string moment);
        compared++;
        if (rst_n === 1'b1 && (^{en, timeout, scan_out}) === 1'bx) begin
            unknowns++;
            fail($sformatf("%s: unknown output, en %b timeout %b scan_out %b", moment, en, timeout, scan_out));
        end else if ({en, timeout, scan_out} !== {model_en, model_timeout, model_scan_out}) begin
            mismatches++;
            fail($sformatf("%s: en %b timeout %b scan_out %b, model %b %b %b", moment,
                           en, timeout, scan_out, model_en, model_timeout, model_scan_out));
        end
    endtask

    always @(negedge clk)
        compare("clock");

    // macro stand-in
    // The run's plan is a list of pg levels at times after en rises. pg falls
    // drop_ns after en falls, up to 150 ns and so later than a tm low of one or
    // two clocks, and every plan starts after that drop. A quick restart then
    // begins with the last run's pg still high.
    real plan_ns[$];
    bit  plan_level[$];
    real drop_ns = 50.0;
    int  generation = 0;
    int  en_rises = 0;
    real en_rise_ns = 0.0;
    real pg_rise_ns = -1.0;

    // A pg edge on a rising clock edge would race the samplers of the RTL and
    // of the model, so it is moved 1 ps later.
    function automatic real clear_of_edge(input real delay_ns);
        longint at_ps = longint'(($realtime + delay_ns) * 1000.0);
        return (at_ps - FIRST_EDGE_PS) % PERIOD_PS == 0 ? delay_ns + 0.001 : delay_ns;
    endfunction

    task automatic follow_plan(input int own_generation);
        for (int index = 0; index < plan_ns.size(); index++) begin
            real wait_ns = en_rise_ns + plan_ns[index] - $realtime;
            if (wait_ns > 0.0)
                #(clear_of_edge(wait_ns));
            if (generation != own_generation)
                return;
            pg = plan_level[index];
            if (plan_level[index])
                pg_rise_ns = $realtime;
        end
    endtask

    task automatic drop_pg(input real delay_ns);
        #(clear_of_edge(delay_ns));
        pg = 1'b0;
    endtask

    always @(en) begin
        generation++;
        if (en === 1'b1) begin
            en_rises++;
            en_rise_ns = $realtime;
            pg_rise_ns = -1.0;
            fork
                follow_plan(generation);
            join_none
        end else begin
            fork
                drop_pg(drop_ns);
            join_none
        end
    end

    // random phase of the clock for an asynchronous edge, a quarter of them
    // within 50 ps of a rising edge, never on it
    task automatic random_phase();
        @(posedge clk);
        if ($urandom_range(3) == 0) begin
            if ($urandom_range(1))
                #(0.001 * $urandom_range(50, 1));
            else
                #(PERIOD - 0.001 * $urandom_range(50, 1));
        end else begin
            #(0.001 * $urandom_range(PERIOD_PS - 1, 1));
        end
    endtask

    // clocks plus a phase in ps that never lands on a clock edge
    function automatic real random_delay(input int first_clock, input int last_clock);
        int unsigned phase_ps;
        case ($urandom_range(3))
            0: phase_ps = $urandom_range(50, 1);
            1: phase_ps = PERIOD_PS - $urandom_range(50, 1);
            default: phase_ps = $urandom_range(PERIOD_PS - 1, 1);
        endcase
        return $urandom_range(last_clock, first_clock) * PERIOD + 0.001 * phase_ps;
    endfunction

    function automatic real short_width();
        // some pulses shorter than a clock, some a few clocks long
        return $urandom_range(1) ? 0.001 * $urandom_range(19000, 200) : 0.001 * $urandom_range(70000, 20000);
    endfunction

    task automatic make_plan(input kind_t kind);
        real at_ns;
        plan_ns.delete();
        plan_level.delete();
        drop_ns = 0.001 * $urandom_range(150000, 500);
        case (kind)
            SHORT: begin
                // pg already low when en rises, so delays under the stale-pg window are allowed
                drop_ns = 0.001 * $urandom_range(15000, 500);
                plan_ns.push_back(random_delay(1, 8));
                plan_level.push_back(1'b1);
            end
            LATE: begin
                plan_ns.push_back(random_delay(250, 262));
                plan_level.push_back(1'b1);
            end
            NEVER: ;
            GLITCH: begin
                // short highs before the rise and short lows after it
                at_ns = 160.0;
                repeat ($urandom_range(4, 1)) begin
                    at_ns += random_delay(0, 40);
                    plan_ns.push_back(at_ns);
                    plan_level.push_back(1'b1);
                    at_ns += short_width();
                    plan_ns.push_back(at_ns);
                    plan_level.push_back(1'b0);
                end
                at_ns += random_delay(0, 60);
                plan_ns.push_back(at_ns);
                plan_level.push_back(1'b1);
                repeat ($urandom_range(3)) begin
                    at_ns += short_width();
                    plan_ns.push_back(at_ns);
                    plan_level.push_back(1'b0);
                    at_ns += short_width();
                    plan_ns.push_back(at_ns);
                    plan_level.push_back(1'b1);
                end
            end
            default: begin
                plan_ns.push_back(random_delay(8, 240));
                plan_level.push_back(1'b1);
            end
        endcase
    endtask

    // en can still be high from the last run when tm returns, so rises are counted
    task automatic wait_rise(input string name, input int rises_before);
        for (int clock = 0; clock < EN_WAIT_CLOCKS && en_rises == rises_before; clock++)
            @(negedge clk);
        if (en_rises == rises_before)
            fail({name, ": en did not rise again"});
    endtask

    task automatic wait_frame(input string name, output bit found);
        found = 0;
        for (int clock = 0; clock < FRAME_WAIT_CLOCKS && !found; clock++) begin
            @(negedge clk);
            found = scan_out === 1'b1;
        end
        if (!found)
            fail({name, ": the frame never started"});
    endtask

    task automatic read_frame(output logic [7:0] value);
        for (int index = 7; index >= 0; index--) begin
            @(negedge clk);
            value[index] = scan_out;
        end
    endtask

    task automatic pulse_reset();
        random_phase();
        rst_n = 1'b0;
        #0.5;
        compare("reset asserted");
        if ($urandom_range(1))
            #(0.001 * $urandom_range(19000, 300));
        else
            repeat ($urandom_range(4, 1)) @(posedge clk);
        random_phase();
        rst_n = 1'b1;
    endtask

    task automatic restart(input int low_clocks);
        random_phase();
        tm = 1'b0;
        #(low_clocks * PERIOD);
        tm = 1'b1;
    endtask

    // judged against the architecture directly, not against the model
    task automatic check_count(input string name, input kind_t kind, input logic [7:0] value);
        real delay = (pg_rise_ns - en_rise_ns) / PERIOD;
        bit  late = kind == NEVER || pg_rise_ns < en_rise_ns || delay > LAST_COUNTED_CLOCKS;
        if (kind == GLITCH)
            return;
        if (late) begin
            if (value !== COUNT_LIMIT || timeout !== 1'b1)
                fail($sformatf("%s: pg late or absent, count %0d timeout %b", name, value, timeout));
        end else if (timeout !== 1'b0 || (^value) === 1'bx || real'(value) - delay > 1.0 || delay - real'(value) > 1.0) begin
            fail($sformatf("%s: count %0d timeout %b for a pg delay of %0.3f clocks", name, value, timeout, delay));
        end
    endtask

    task automatic run_once(input int index);
        kind_t      kind;
        string      name;
        bit         found;
        logic [7:0] value;
        int         draw;
        int         rises;

        draw = $urandom_range(99);
        kind = draw < 34 ? CLEAN : draw < 42 ? SHORT : draw < 47 ? LATE : draw < 65 ? GLITCH :
               draw < 72 ? NEVER : draw < 80 ? ABORT : draw < 90 ? RESET_COUNT : RESET_FRAME;
        kind_runs[kind]++;
        name = $sformatf("run %0d (%s)", index, kind.name());
        make_plan(kind);

        // tm low for one or two clocks mostly, sometimes longer
        rises = en_rises;
        restart($urandom_range(3) == 0 ? $urandom_range(12, 3) : $urandom_range(2, 1));
        wait_rise(name, rises);

        case (kind)
            ABORT: begin
                repeat ($urandom_range(integer'(plan_ns[0] / PERIOD) - 2, 1)) @(posedge clk);
                rises = en_rises;
                restart($urandom_range(2, 1));
                wait_rise(name, rises);
            end
            RESET_COUNT: begin
                repeat ($urandom_range(integer'(plan_ns[0] / PERIOD) + 1, 1)) @(posedge clk);
                rises = en_rises;
                pulse_reset();
                wait_rise(name, rises);
            end
            RESET_FRAME: begin
                wait_frame(name, found);
                repeat ($urandom_range(9)) @(posedge clk);
                rises = en_rises;
                pulse_reset();
                wait_rise(name, rises);
            end
            default: ;
        endcase

        wait_frame(name, found);
        if (found) begin
            read_frame(value);
            check_count(name, kind, value);
        end
        repeat ($urandom_range(12)) @(negedge clk);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = DEFAULT_SEED;
        if (!$value$plusargs("runs=%d", runs))
            runs = DEFAULT_RUNS;
        // Icarus writes the generator's state back into the argument, so it gets a copy
        state = seed;
        void'($urandom(state));

        // reset with the inputs idle
        #1;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        random_phase();
        rst_n = 1'b1;
        tm = 1'b1;

        for (int index = 0; index < runs; index++)
            run_once(index);

        // every kind must have run, or the bench proves less than it claims
        for (kind_t kind = kind.first(); kind != KINDS; kind = kind.next())
            if (kind_runs[kind] == 0)
                fail($sformatf("no run of kind %s", kind.name()));

        $display("seed %0d, %0d runs, %0d clocks compared, %0d mismatches, %0d unknown outputs",
                 seed, runs, compared, mismatches, unknowns);
        for (kind_t kind = kind.first(); kind != KINDS; kind = kind.next())
            $display("%0d runs of kind %s", kind_runs[kind], kind.name());
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
