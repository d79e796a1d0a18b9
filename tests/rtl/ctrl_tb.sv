// Self-checking testbench of ctrl against a cycle model and edge monitors.

`timescale 1ns / 1ps

module ctrl_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_sel = 1'b0;
    logic chop_en = 1'b0;
    logic hi_on, lo_off, chop;

    ctrl dut (.*);

    // CLOCK
    // The clock can be held to stop it in mid-sequence, and its period can
    // change between phases of the test.
    real    half_period = 125.0;      // ns, 4 MHz
    logic   clock_running = 1'b1;
    integer cycle = 0;

    always begin
        #(half_period);
        if (clock_running)
            clk = ~clk;
    end

    // Blocking, so every monitor woken by an output edge sees the new count.
    always @(posedge clk)
        cycle = cycle + 1;

    // FAILURES
    integer failures = 0;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 30)
            $display("FAIL at %t, cycle %0d: %s", $realtime, cycle, message);
    endtask

    // REFERENCE MODEL
    // The design's behaviour, cycle by cycle, from the outputs' point of view.
    typedef enum {RANGE0, RISING, RANGE1, FALLING} sequence_state;

    integer        model_age;             // clock edges since rst_n rose
    logic [1:0]    model_range_sync, model_chop_sync;
    sequence_state model_state;
    integer        model_wait;
    integer        model_phase;           // edges into the chop period, 0 idle
    logic          model_hi_on, model_lo_off, model_chop;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_age <= 0;
            model_range_sync <= 2'b00;
            model_chop_sync <= 2'b00;
            model_state <= RANGE0;
            model_wait <= 0;
            model_phase <= 0;
            model_hi_on <= 1'b0;
            model_lo_off <= 1'b0;
            model_chop <= 1'b0;
        end else if (model_age < 2) begin
            model_age <= model_age + 1;
        end else begin
            model_range_sync <= {model_range_sync[0], range_sel};
            model_chop_sync <= {model_chop_sync[0], chop_en};

            case (model_state)
                RANGE0:
                    if (model_range_sync[1]) begin
                        model_state <= RISING;
                        model_wait <= 1;
                        model_hi_on <= 1'b1;
                    end
                RISING:
                    if (model_wait > 0) begin
                        model_wait <= model_wait - 1;
                    end else begin
                        model_state <= RANGE1;
                        model_lo_off <= 1'b1;
                    end
                RANGE1:
                    if (!model_range_sync[1]) begin
                        model_state <= FALLING;
                        model_wait <= 1;
                        model_lo_off <= 1'b0;
                    end
                FALLING:
                    if (model_wait > 0) begin
                        model_wait <= model_wait - 1;
                    end else begin
                        model_state <= RANGE0;
                        model_hi_on <= 1'b0;
                    end
            endcase

            if (model_phase == 0) begin
                if (model_chop_sync[1]) begin
                    model_phase <= 1;
                    model_chop <= 1'b1;
                end
            end else begin
                model_phase <= (model_phase + 1) % 32;
                model_chop <= (model_phase < 16);
            end
        end

    // Outputs are compared between clock edges and just after every reset.
    always @(negedge clk)
        compare();

    always @(negedge rst_n) begin
        #1;
        compare();
    end

    task automatic compare();
        if (hi_on !== model_hi_on)
            fail($sformatf("hi_on is %b, model %b", hi_on, model_hi_on));
        if (lo_off !== model_lo_off)
            fail($sformatf("lo_off is %b, model %b", lo_off, model_lo_off));
        if (chop !== model_chop)
            fail($sformatf("chop is %b, model %b", chop, model_chop));
    endtask

    // SWITCH MONITOR
    // Independent of the model: the order of the four edges and the two
    // clock periods between the edges of each change.
    typedef enum {NEXT_HI_UP, NEXT_LO_UP, NEXT_LO_DOWN, NEXT_HI_DOWN} switch_edge;

    switch_edge next_edge = NEXT_HI_UP;
    integer     hi_up_cycle = 0;
    integer     lo_down_cycle = 0;
    integer     changes_to_range1 = 0;
    integer     changes_to_range0 = 0;

    always @(hi_on or lo_off)
        if (lo_off === 1'b1 && hi_on !== 1'b1)
            fail("lo_off high while hi_on is low");

    always @(negedge rst_n)
        next_edge = NEXT_HI_UP;

    always @(posedge hi_on)
        if (rst_n) begin
            if (next_edge != NEXT_HI_UP)
                fail($sformatf("hi_on rose while %s was due", next_edge.name()));
            hi_up_cycle = cycle;
            next_edge = NEXT_LO_UP;
        end

    always @(posedge lo_off)
        if (rst_n) begin
            if (next_edge != NEXT_LO_UP)
                fail($sformatf("lo_off rose while %s was due", next_edge.name()));
            else if (cycle - hi_up_cycle != 2)
                fail($sformatf("lo_off rose %0d periods after hi_on", cycle - hi_up_cycle));
            else
                changes_to_range1 = changes_to_range1 + 1;
            next_edge = NEXT_LO_DOWN;
        end

    always @(negedge lo_off)
        if (rst_n) begin
            if (next_edge != NEXT_LO_DOWN)
                fail($sformatf("lo_off fell while %s was due", next_edge.name()));
            lo_down_cycle = cycle;
            next_edge = NEXT_HI_DOWN;
        end

    always @(negedge hi_on)
        if (rst_n) begin
            if (next_edge != NEXT_HI_DOWN)
                fail($sformatf("hi_on fell while %s was due", next_edge.name()));
            else if (cycle - lo_down_cycle != 2)
                fail($sformatf("hi_on fell %0d periods after lo_off", cycle - lo_down_cycle));
            else
                changes_to_range0 = changes_to_range0 + 1;
            next_edge = NEXT_HI_UP;
        end

    // CHOP MONITOR
    // Every high phase lasts exactly 16 periods and every low phase at
    // least 16. While chop_en stays high, rising edges are 32 periods apart.
    integer chop_up_cycle = 0;
    integer chop_down_cycle = 0;
    logic   chop_started = 1'b0;      // a rising edge since the last reset
    logic   chop_en_dropped = 1'b1;   // chop_en low at some edge since the last rise
    integer chop_periods = 0;
    integer chop_starts = 0;

    always @(negedge rst_n) begin
        chop_started = 1'b0;
        chop_en_dropped = 1'b1;
    end

    always @(posedge clk)
        if (!chop_en)
            chop_en_dropped = 1'b1;

    always @(posedge chop)
        if (rst_n) begin
            if (chop_started && cycle - chop_down_cycle < 16)
                fail($sformatf("chop low for %0d periods", cycle - chop_down_cycle));
            if (chop_started && !chop_en_dropped) begin
                if (cycle - chop_up_cycle != 32)
                    fail($sformatf("chop period of %0d clock periods", cycle - chop_up_cycle));
                else
                    chop_periods = chop_periods + 1;
            end else begin
                chop_starts = chop_starts + 1;
            end
            chop_up_cycle = cycle;
            chop_started = 1'b1;
            chop_en_dropped = 1'b0;
        end

    always @(negedge chop)
        if (rst_n) begin
            if (cycle - chop_up_cycle != 16)
                fail($sformatf("chop high for %0d periods", cycle - chop_up_cycle));
            chop_down_cycle = cycle;
        end

    // Chop stops within the synchroniser's delay and one period of chop_en
    // falling, and starts within the same time of chop_en rising.
    integer chop_en_low_edges = 0;
    integer chop_en_high_edges = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n || model_age < 2) begin
            chop_en_low_edges = 0;
            chop_en_high_edges = 0;
        end else begin
            chop_en_low_edges = chop_en ? 0 : chop_en_low_edges + 1;
            chop_en_high_edges = chop_en ? chop_en_high_edges + 1 : 0;
        end

    always @(negedge clk)
        if (rst_n) begin
            if (chop_en_low_edges > 36 && chop !== 1'b0)
                fail("chop still running after chop_en fell");
            if (chop_en_high_edges > 36 && chop_up_cycle < cycle - 32)
                fail("chop not running after chop_en rose");
        end

    // STIMULUS HELPERS
    task automatic edges(input integer count);
        repeat (count) @(negedge clk);
    endtask

    task automatic settle_range(input logic range);
        range_sel = range;
        edges(12);
        if (hi_on !== range || lo_off !== range)
            fail($sformatf("range %b not in force: hi_on %b, lo_off %b", range, hi_on, lo_off));
    endtask

    task automatic pulse_reset();
        #(half_period / 3.0);
        rst_n = 1'b0;
        #1;
        if (hi_on !== 1'b0 || lo_off !== 1'b0 || chop !== 1'b0)
            fail("outputs not low 1 ns into reset");
        edges(3);
        rst_n = 1'b1;
    endtask

    task automatic directed(input real half);
        half_period = half;
        edges(2);

        // range changes both ways
        settle_range(1'b1);
        settle_range(1'b0);

        // a request during each sequence waits for its end
        range_sel = 1'b1;
        @(posedge hi_on);
        edges(1);
        range_sel = 1'b0;
        @(posedge lo_off);
        @(negedge hi_on);
        edges(1);
        range_sel = 1'b1;
        edges(10);
        range_sel = 1'b0;
        @(negedge lo_off);
        edges(1);
        range_sel = 1'b1;
        @(negedge hi_on);
        @(posedge lo_off);
        settle_range(1'b0);

        // a request that goes away before it is seen
        range_sel = 1'b1;
        edges(1);
        range_sel = 1'b0;
        edges(10);

        // reset in mid-sequence, then a clean restart
        range_sel = 1'b1;
        @(posedge hi_on);
        edges(1);
        pulse_reset();
        if (hi_on !== 1'b0)
            fail("hi_on high at the end of reset");
        settle_range(1'b1);
        range_sel = 1'b0;
        @(negedge lo_off);
        pulse_reset();
        settle_range(1'b0);

        // clock stopped in mid-sequence: both switch pairs stay closed
        range_sel = 1'b1;
        @(posedge hi_on);
        edges(1);
        clock_running = 1'b0;
        #(20 * half_period);
        if (hi_on !== 1'b1 || lo_off !== 1'b0)
            fail($sformatf("clock stopped: hi_on %b, lo_off %b", hi_on, lo_off));
        clock_running = 1'b1;
        settle_range(1'b1);
        range_sel = 1'b0;
        @(negedge lo_off);
        clock_running = 1'b0;
        #(20 * half_period);
        if (hi_on !== 1'b1 || lo_off !== 1'b0)
            fail($sformatf("clock stopped: hi_on %b, lo_off %b", hi_on, lo_off));
        clock_running = 1'b1;
        settle_range(1'b0);

        // chopping, then a stop in each half of the period
        chop_en = 1'b1;
        edges(200);
        chop_en = 1'b0;
        edges(80);
        chop_en = 1'b1;
        @(posedge chop);
        edges(5);
        chop_en = 1'b0;
        edges(80);
        chop_en = 1'b1;
        @(negedge chop);
        edges(5);
        chop_en = 1'b0;
        edges(80);

        // a single-period chop_en pulse, and a restart just after a stop
        chop_en = 1'b1;
        edges(1);
        chop_en = 1'b0;
        edges(80);
        chop_en = 1'b1;
        edges(40);
        chop_en = 1'b0;
        edges(30);
        chop_en = 1'b1;
        edges(100);

        // reset while chopping and changing range
        range_sel = 1'b1;
        @(posedge chop);
        edges(4);
        pulse_reset();
        edges(100);
        chop_en = 1'b0;
        settle_range(1'b0);
        edges(40);
    endtask

    // RANDOM STIMULUS
    integer seed = 1234;

    task automatic random_run(input integer count);
        repeat (count) begin
            @(negedge clk);
            #($urandom(seed) % 100 * half_period / 200.0);
            if ($urandom(seed) % 40 == 0)
                range_sel = ~range_sel;
            if ($urandom(seed) % 90 == 0)
                chop_en = ~chop_en;
            if ($urandom(seed) % 700 == 0)
                pulse_reset();
        end
        range_sel = 1'b0;
        chop_en = 1'b0;
        edges(50);
    endtask

    // MAIN
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #(half_period / 2.0);
        edges(3);
        rst_n = 1'b1;
        edges(10);

        directed(125.0);      // 4 MHz
        directed(62.5);       // 8 MHz
        directed(500.0);      // 1 MHz
        half_period = 125.0;
        random_run(6000);

        // The run must have exercised every check.
        if (changes_to_range1 < 40 || changes_to_range0 < 40)
            fail($sformatf("only %0d and %0d range changes seen", changes_to_range1, changes_to_range0));
        if (chop_periods < 40 || chop_starts < 10)
            fail($sformatf("only %0d chop periods and %0d starts seen", chop_periods, chop_starts));
        report();
    end

    // WATCHDOG
    // A wait for an edge that never comes ends the run here. The whole test
    // takes about 9,200 clock periods.
    initial begin
        wait (cycle >= 30000);
        fail("stalled waiting for an output edge");
        report();
    end

    task automatic report();
        $display("range changes = %0d up, %0d down", changes_to_range1, changes_to_range0);
        $display("chop = %0d periods, %0d starts", chop_periods, chop_starts);
        $display("clock periods = %0d", cycle);
        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "ctrl_tb failed");
        $finish;
    endtask

endmodule
