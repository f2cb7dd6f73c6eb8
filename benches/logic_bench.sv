// Sequencer reset test

`timescale 1ns / 1ps

module logic_bench;

    // clean at 1 MHz, rising edges at 500 ns + k us
    localparam realtime PERIOD = 1000.0;
    localparam integer WINDOW_PERIODS = 16;

    // Stop a run that hangs, so the summary lines are missing and the script fails.
    localparam realtime WATCHDOG = 2.0e6;

    logic clean;
    logic rst;
    wire  window;
    wire  done;

    sequencer dut (
        .clean(clean),
        .rst(rst),
        .window(window),
        .done(done)
    );

    // clean edges
    // Drive clean by nonblocking assignments, so a blocking release of rst at
    // the same instant always comes before the edge and a nonblocking one after.
    initial begin
        clean = 1'b0;
        forever begin
            #(PERIOD / 2) clean <= 1'b1;
            #(PERIOD / 2) clean <= 1'b0;
        end
    end

    // unknown outputs, watched from the first reset on
    logic armed = 1'b0;
    logic window_unknown = 1'b0;
    logic done_unknown = 1'b0;

    always @(window or done or clean or rst) begin
        if (armed) begin
            #0;
            if ($isunknown(window) && !window_unknown) begin
                window_unknown = 1'b1;
                $display("logic_bench: window unknown at %0t ns", $realtime);
            end
            if ($isunknown(done) && !done_unknown) begin
                done_unknown = 1'b1;
                $display("logic_bench: done unknown at %0t ns", $realtime);
            end
        end
    end

    // window and done events
    integer opens;
    integer closes;
    integer done_rises;
    integer done_drops;
    integer edges_open;
    realtime open_time;
    realtime close_time;
    realtime done_time;

    task automatic clear_events();
        opens = 0;
        closes = 0;
        done_rises = 0;
        done_drops = 0;
        edges_open = 0;
        open_time = -1.0;
        close_time = -1.0;
        done_time = -1.0;
    endtask

    always @(posedge window) begin
        opens = opens + 1;
        open_time = $realtime;
    end

    always @(negedge window) begin
        if (rst !== 1'b1) begin
            closes = closes + 1;
            close_time = $realtime;
        end
    end

    always @(posedge done) begin
        done_rises = done_rises + 1;
        done_time = $realtime;
    end

    always @(negedge done) begin
        if (rst !== 1'b1) begin
            done_drops = done_drops + 1;
        end
    end

    // Count the edges that find the window open, which reads the value before the edge.
    always @(posedge clean) begin
        if (window === 1'b1) begin
            edges_open = edges_open + 1;
        end
    end

    // checks
    integer failures = 0;
    integer cases = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("logic_bench: FAIL %s", what);
    endtask

    task automatic check_time(input string name, input string what, input realtime got, input realtime want);
        if (got != want) begin
            fail($sformatf("%s: %s at %0.3f ns, expected %0.3f ns", name, what, got, want));
        end
    endtask

    task automatic check_count(input string name, input string what, input integer got, input integer want);
        if (got != want) begin
            fail($sformatf("%s: %0d %s, expected %0d", name, got, what, want));
        end
    endtask

    // Hold rst from the middle of a low half period for two periods, and
    // check that it clears both outputs at once.
    task automatic assert_reset(input string name);
        @(negedge clean);
        #(PERIOD / 4) rst = 1'b1;
        #0.001;
        if (window !== 1'b0 || done !== 1'b0) begin
            fail($sformatf("%s: rst left window %b and done %b", name, window, done));
        end
        repeat (2) @(posedge clean);
    endtask

    // Release rst at an offset from a clean edge, run one window and check it.
    // after_edge releases it in the edge's own time step, after the edge.
    task automatic release_case(input string name, input realtime offset, input bit after_edge);
        realtime next_edge;
        realtime expected_open;
        realtime release_time;
        cases = cases + 1;
        assert_reset(name);
        clear_events();
        next_edge = $realtime + PERIOD;
        if (after_edge) begin
            @(posedge clean);
            rst <= 1'b0;
            release_time = $realtime;
            expected_open = next_edge + PERIOD;
        end else begin
            #(PERIOD + offset) rst = 1'b0;
            release_time = $realtime;
            expected_open = (offset > 0.0) ? next_edge + PERIOD : next_edge;
        end
        // Check 2 ps later, after any edge that the release came just before.
        #0.002;
        if (window !== (expected_open < $realtime) || done !== 1'b0) begin
            fail($sformatf("%s: window %b and done %b right after the release", name, window, done));
        end

        // one window and a stretch of held done after it
        repeat (WINDOW_PERIODS + 8) @(posedge clean);
        #0.001;
        check_count(name, "window openings", opens, 1);
        check_count(name, "window closings", closes, 1);
        check_count(name, "done rises", done_rises, 1);
        check_count(name, "done drops before rst", done_drops, 0);
        check_count(name, "clean edges with the window open", edges_open, WINDOW_PERIODS);
        check_time(name, "window opened", open_time, expected_open);
        check_time(name, "window closed", close_time, expected_open + WINDOW_PERIODS * PERIOD);
        check_time(name, "done rose", done_time, close_time);
        if (window !== 1'b0 || done !== 1'b1) begin
            fail($sformatf("%s: window %b and done %b after the window", name, window, done));
        end
        $display("logic_bench: %s at %0.3f ns: window of %0d periods from %0.3f ns, done held, %0d failures so far",
                 name, release_time, edges_open, open_time, failures);
    endtask

    // Reset in the middle of an open window, then run a whole window.
    task automatic abort_case();
        string name = "rst during an open window";
        cases = cases + 1;
        assert_reset(name);
        #(PERIOD / 2) rst = 1'b0;
        repeat (6) @(posedge clean);
        #(PERIOD / 4);
        if (window !== 1'b1) begin
            fail($sformatf("%s: window %b before the abort", name, window));
        end
        rst = 1'b1;
        #0.001;
        if (window !== 1'b0 || done !== 1'b0) begin
            fail($sformatf("%s: rst left window %b and done %b", name, window, done));
        end
        repeat (2) @(posedge clean);
        $display("logic_bench: %s: cleared, %0d failures so far", name, failures);
        release_case("release after the abort", PERIOD / 2, 1'b0);
    endtask

    // Summary lines that the script reads
    initial begin
        rst = 1'b0;
        clear_events();

        // power-up with unknown flops, then the first reset
        repeat (2) @(posedge clean);
        $display("logic_bench: power-up, window %b and done %b before any reset", window, done);
        @(negedge clean);
        rst = 1'b1;
        #0.001;
        armed = 1'b1;
        if ($isunknown(window)) window_unknown = 1'b1;
        if ($isunknown(done)) done_unknown = 1'b1;
        $display("logic_bench: first reset, window %b and done %b", window, done);

        release_case("release 500 ns before an edge", -500.0, 1'b0);
        release_case("release 5 ns before an edge", -5.0, 1'b0);
        release_case("release 2 ns before an edge", -2.0, 1'b0);
        release_case("release 1 ns before an edge", -1.0, 1'b0);
        release_case("release 1 ps before an edge", -0.001, 1'b0);
        release_case("release on an edge, before it", 0.0, 1'b0);
        release_case("release on an edge, after it", 0.0, 1'b1);
        release_case("release 1 ps after an edge", 0.001, 1'b0);
        release_case("release 1 ns after an edge", 1.0, 1'b0);
        release_case("release 2 ns after an edge", 2.0, 1'b0);
        release_case("release 5 ns after an edge", 5.0, 1'b0);
        release_case("release 500 ns after an edge", 500.0, 1'b0);
        abort_case();

        // Check that done still holds after a long wait and clears with rst.
        repeat (40) @(posedge clean);
        #0.001;
        if (done !== 1'b1 || window !== 1'b0 || done_drops != 0) begin
            fail($sformatf("done not held 40 periods after the window, window %b and done %b", window, done));
        end
        assert_reset("last reset");

        $display("logic_bench: %0d cases run", cases);
        $display("logic_bench result unknown_outputs %0d", 32'(window_unknown) + 32'(done_unknown));
        $display("logic_bench result reset_window_failures %0d", failures);
        $display("logic_bench finished");
        $finish;
    end

    initial begin
        #(WATCHDOG);
        $display("logic_bench: watchdog, the bench did not finish in %0.0f ns", WATCHDOG);
        $finish;
    end

endmodule
