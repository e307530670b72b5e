`timescale 1ns/1ps
// lofter_corr_tb: self-checking bench of the preamble correlator (lofter_corr, product parameters) in Icarus.
//
// The bench drives wake as a carrier-free logic level of 10 us chips and models lofter_osc as the correlator's
// interface states it: clk_osc starts when osc_en rises, its first edge rising start_ns later (within 2 us),
// and stops only in its low phase when osc_en falls (a high phase in progress is completed; the clock then
// stays low). Every case runs at each of twelve settings: clk_osc at 720 and 880 kHz (800 kHz -10% and +10%,
// the trim's limits), every wake interval with its edge error (high runs 1.5 us longer and low runs 1.5 us
// shorter, skew +1500 ns, and the reverse, skew -1500 ns), and three clock phases (the oscillator's start
// delay 0.10, 1.00 and 1.99 us, which sets where clk_osc's edges fall against wake's). A run of k chips at
// level L lasts k x 10 us + skew (L = 1) or k x 10 us - skew (L = 0).
//
// Cases at each setting, in order:
//   signature    lead-in 1010 + W (26 chips), then idle: wake_valid rises exactly once, holds after the
//                oscillator has stopped, and the host's wake_clr clears it
//   inverted     the signature with one of W's 26 chips inverted, each position in turn: no rise
//   1011         three 1011 bursts at 100 kb/s, 100 us apart: no rise
//   Manchester   a 50 kb/s Manchester payload of 400 random bits (800 chips, seeded): no rise
//   random       3000 chips of random 100 kb/s OOK (seeded), with the signature set into it twice: the rises
//                (the bench clears wake_valid 2 us after each) are at least the two set in and at most the
//                upper bound that the bench counts from the chips (positions where the last 26 chips, a run of
//                four read as three, none of five or more, equal W and the level then changes)
//   pre_en       pre_en low for 20 us mid-signature (chip 16): no rise; the next clean signature rises once
//   bias_ok      bias_ok low for 20 us mid-signature: no rise; then the clean signature rises once
//   wake_clr     wake_clr held high from chip 20 to 40 us after the signature: no rise during it nor at its
//                release; then the clean signature rises once
//   timeout      wake pulses for one chip, the correlator times out with no edge, and wake rises at the
//                timeout's clear (four instants: its start, a quarter clk_osc period in, its end, 0.5 ns
//                after its end): the latch ends running (osc_en high, clk_osc moving) or stopped (osc_en low,
//                clk_osc low and still), the next timeout stops it, and the clean signature rises once
//   rst_n        after a matched signature (wake_valid high), rst_n low for 1 us mid-signature clears
//                wake_valid at once; no rise from the rest; then the clean signature rises once
//   osc_on       with osc_on high (the clock forced on) the clean signature rises once
// Between cases the bench waits for the oscillator to stop (osc_en low), at most 200 polls of 1 us.
//
// Every check is counted (corr_checks). A failed one prints '# FAIL <what>' and adds to corr_failures. The
// outputs osc_en and wake_valid are looked at one at a time (=== against 0 and 1, not $isunknown, which Icarus
// 13 misreads on a concatenation) at each change of either, at each clk_osc edge and every 500 ns, from
// rst_n's first fall on: each output seen x or z prints one '# unknown output' line the first time (and a
// '# FAIL' line), and corr_unknown_outputs counts them (0 to 2). The run closes with its figures and
// '# lofter_corr_tb: end' (read by benches/logic_bench.py). The run is bounded by its case counts, and a wait
// that passes its poll count fails.
module lofter_corr_tb;
    localparam int  CHIP_NS     = 10000;
    localparam int  W_LEN       = 26;
    localparam logic [W_LEN-1:0] W = 26'b11100011010010110110011011;
    localparam int  LEAD_LEN    = 4;
    localparam logic [3:0] LEAD = 4'b1010;
    localparam int  IDLE_NS     = 60000;     // after a case: longer than the 40 us timeout at 720 kHz
    localparam int  STOP_POLLS  = 200;       // polls of 1 us for the oscillator to stop
    localparam int  MAN_BITS    = 400;
    localparam int  RND_CHIPS   = 3000;
    localparam int  RND_SIGS    = 2;         // signatures set into each random stream
    localparam int  N_OUT       = 2;

    logic rst_n    = 1'b1;
    logic clk_osc  = 1'b0;
    logic wake     = 1'b0;
    logic pre_en   = 1'b1;
    logic osc_on   = 1'b0;
    logic bias_ok  = 1'b1;
    logic wake_clr = 1'b0;
    logic osc_en;
    logic wake_valid;

    lofter_corr dut (
        .rst_n      (rst_n),
        .clk_osc    (clk_osc),
        .wake       (wake),
        .pre_en     (pre_en),
        .osc_on     (osc_on),
        .bias_ok    (bias_ok),
        .wake_clr   (wake_clr),
        .osc_en     (osc_en),
        .wake_valid (wake_valid)
    );

    int checks   = 0;
    int failures = 0;
    int seed     = 20240517;

    // Figures beside the failures (each also checked).
    int sig_runs       = 0;    // clean signatures sent
    int sig_rises      = 0;    // wake_valid rises on them
    int bad_rises      = 0;    // rises on the inverted signatures
    int b1011_rises    = 0;
    int man_rises      = 0;
    int rnd_chips_sent = 0;
    int rnd_rises      = 0;
    int rnd_set_in     = 0;    // signatures set into the random streams
    int rnd_bound      = 0;    // the bench's upper bound on the random streams' matches
    int event_failures = 0;
    int tmo_running    = 0;    // timeout cases that ended with the oscillator running
    int tmo_stopped    = 0;    // and stopped

    //---------------------------------------------------------------------------------------------------------
    // Checks
    //---------------------------------------------------------------------------------------------------------
    string setting = "";

    function automatic void fail(input string what);
        failures++;
        $display("# FAIL %s: %s", setting, what);
    endfunction

    function automatic void check_true(input string what, input bit ok);
        checks++;
        if (!ok)
            fail(what);
    endfunction

    function automatic void check_int(input string what, input int expected, input int got);
        checks++;
        if (got != expected)
            fail($sformatf("%s: expected %0d, got %0d", what, expected, got));
    endfunction

    function automatic void check_bit(input string what, input logic expected, input logic got);
        checks++;
        if (got !== 1'b0 && got !== 1'b1)
            fail($sformatf("%s: expected %b, got %b (unknown)", what, expected, got));
        else if (got !== expected)
            fail($sformatf("%s: expected %b, got %b", what, expected, got));
    endfunction

    // Unknown outputs, from rst_n's first fall on.
    bit looking = 1'b0;
    bit seen_unknown [N_OUT];

    function automatic void look_one(input int k, input string name, input logic v);
        if (!looking)
            return;
        checks++;
        if (v !== 1'b0 && v !== 1'b1) begin
            if (!seen_unknown[k]) begin
                $display("# unknown output: %s is %b (t = %0t ps)", name, v, $time);
                fail($sformatf("%s unknown (%b)", name, v));
            end
            seen_unknown[k] = 1'b1;
        end
    endfunction

    function automatic void look();
        look_one(0, "osc_en", osc_en);
        look_one(1, "wake_valid", wake_valid);
    endfunction

    always @(osc_en or wake_valid or clk_osc)
        look();

    initial forever begin
        #500;
        look();
    end

    //---------------------------------------------------------------------------------------------------------
    // lofter_osc as its interface states it
    //---------------------------------------------------------------------------------------------------------
    real half_ns  = 625.0;     // half a clk_osc period
    real start_ns = 1000.0;    // osc_en's rise to clk_osc's first (rising) edge
    int  clk_edges = 0;        // clk_osc rising edges so far

    initial forever begin
        wait (osc_en === 1'b1);
        #(start_ns);
        while (osc_en === 1'b1) begin
            clk_osc = 1'b1;
            clk_edges++;
            #(half_ns);
            clk_osc = 1'b0;
            #(half_ns);
        end
    end

    //---------------------------------------------------------------------------------------------------------
    // wake_valid's rises, and the host's automatic clear during the random traffic
    //---------------------------------------------------------------------------------------------------------
    int  rises      = 0;
    bit  auto_clear = 1'b0;

    always @(posedge wake_valid) begin
        rises++;
        if (auto_clear) begin
            #2000 wake_clr = 1'b1;
            #500  wake_clr = 1'b0;
        end
    end

    //---------------------------------------------------------------------------------------------------------
    // wake drive
    //---------------------------------------------------------------------------------------------------------
    int skew_ns = 1500;
    bit chips_q[$];      // the chips to send, first first

    task automatic push_bits(input logic [31:0] bits, input int n);
        for (int i = n - 1; i >= 0; i--)
            chips_q.push_back(bits[i]);
    endtask

    // lead-in + W, with W's chip `flip` (0 = first, -1 none) inverted
    task automatic push_signature(input int flip);
        logic [W_LEN-1:0] w;
        w = W;
        if (flip >= 0)
            w[W_LEN - 1 - flip] = ~w[W_LEN - 1 - flip];
        push_bits(32'(LEAD), LEAD_LEN);
        push_bits(32'(w), W_LEN);
    endtask

    // One run of k chips at level lvl.
    task automatic run_level(input bit lvl, input int k);
        wake = lvl;
        #(k * CHIP_NS + (lvl ? skew_ns : -skew_ns));
    endtask

    // Sends chips_q from its first chip (with wake low before it), leaves wake low, empties chips_q.
    // With hook_at >= 0 the event case's event (ev_name) starts with the run that holds chip hook_at.
    int hook_at = -1;
    event hook_ev;

    task automatic send_chips();
        int i, k;
        bit lvl;
        i = 0;
        while (i < chips_q.size()) begin
            lvl = chips_q[i];
            k = 1;
            while (i + k < chips_q.size() && chips_q[i + k] == lvl)
                k++;
            if (hook_at >= i && hook_at < i + k)
                ->hook_ev;    // the event starts with the run that holds chip hook_at
            run_level(lvl, k);
            i += k;
        end
        wake = 1'b0;
        chips_q.delete();
        hook_at = -1;
    endtask

    task automatic wait_stopped(input string what);
        int n;
        n = 0;
        while (osc_en !== 1'b0 && n < STOP_POLLS) begin
            #1000;
            n++;
        end
        check_bit({what, ": osc_en low (the oscillator stopped) within 200 us of the end"}, 1'b0, osc_en);
    endtask

    task automatic idle(input string what);
        #(IDLE_NS);
        wait_stopped(what);
    endtask

    // A clean signature: wake_valid rises once, holds after the stop, and wake_clr clears it.
    task automatic clean_signature(input string what, output bit ok);
        int r0, f0;
        r0 = rises;
        f0 = failures;
        push_signature(-1);
        send_chips();
        idle(what);
        sig_runs++;
        sig_rises += rises - r0;
        check_int({what, ": wake_valid rises on the clean signature"}, 1, rises - r0);
        // the oscillator has stopped: wake_valid holds until the host clears it
        #20000;
        check_bit({what, ": clk_osc low with the oscillator stopped"}, 1'b0, clk_osc);
        check_bit({what, ": wake_valid holds after the oscillator stopped"}, 1'b1, wake_valid);
        host_clear(what);
        ok = failures == f0;
    endtask

    task automatic host_clear(input string what);
        wake_clr = 1'b1;
        #1000;
        check_bit({what, ": wake_valid cleared by wake_clr"}, 1'b0, wake_valid);
        wake_clr = 1'b0;
        #1000;
        check_bit({what, ": wake_valid stays clear after wake_clr"}, 1'b0, wake_valid);
    endtask

    //---------------------------------------------------------------------------------------------------------
    // Cases
    //---------------------------------------------------------------------------------------------------------
    task automatic case_inverted();
        int r0;
        for (int p = 0; p < W_LEN; p++) begin
            r0 = rises;
            push_signature(p);
            send_chips();
            idle($sformatf("inverted chip %0d", p));
            bad_rises += rises - r0;
            check_int($sformatf("wake_valid rises on the signature with W's chip %0d inverted", p), 0, rises - r0);
            if (wake_valid === 1'b1)
                host_clear("inverted");
        end
    endtask

    task automatic case_1011();
        int r0;
        r0 = rises;
        for (int b = 0; b < 3; b++) begin
            push_bits(32'b1011, 4);
            send_chips();
            #100000;
        end
        wait_stopped("1011");
        b1011_rises += rises - r0;
        check_int("wake_valid rises on three 1011 bursts", 0, rises - r0);
    endtask

    task automatic case_manchester();
        int r0;
        bit b;
        r0 = rises;
        for (int i = 0; i < MAN_BITS; i++) begin
            b = $random(seed) & 1;
            chips_q.push_back(b);
            chips_q.push_back(!b);
        end
        send_chips();
        idle("Manchester");
        man_rises += rises - r0;
        check_int($sformatf("wake_valid rises on a %0d-bit Manchester payload", MAN_BITS), 0, rises - r0);
    endtask

    // Upper bound on the matches of a chip stream (see the header): runs of five or more restart, a run of four
    // may read as three; a match ends at a run boundary after at least 26 chips since the last restart.
    bit rd[$];    // match_bound's chips as read since the last restart (a module queue: Icarus 13 fails on an
                  // automatic one)

    function automatic int match_bound();
        int i, k, n;
        logic [W_LEN-1:0] last;
        int bound;
        bound = 0;
        rd.delete();
        i = 0;
        while (i < chips_q.size()) begin
            k = 1;
            while (i + k < chips_q.size() && chips_q[i + k] == chips_q[i])
                k++;
            if (k >= 5) begin
                rd.delete();
            end else begin
                n = (k == 4) ? 3 : k;
                for (int j = 0; j < n; j++)
                    rd.push_back(chips_q[i]);
                if (rd.size() >= W_LEN) begin
                    for (int j = 0; j < W_LEN; j++)
                        last[W_LEN - 1 - j] = rd[rd.size() - W_LEN + j];
                    // the level changes after the run (a following run, or idle after a run of ones)
                    if (last == W && (i + k < chips_q.size() || chips_q[i] == 1'b1))
                        bound++;
                end
            end
            i += k;
        end
        return bound;
    endfunction

    task automatic case_random();
        int r0, at0, at1, bound;
        r0 = rises;
        at0 = RND_CHIPS / 3;
        at1 = 2 * RND_CHIPS / 3;
        for (int i = 0; i < RND_CHIPS; i++) begin
            if (i == at0 || i == at1) begin
                push_signature(-1);
                chips_q.push_back(1'b0);   // the level change that completes it
                rnd_set_in++;
            end
            chips_q.push_back($random(seed) & 1);
        end
        bound = match_bound();
        rnd_bound += bound;
        rnd_chips_sent += RND_CHIPS;
        auto_clear = 1'b1;
        send_chips();
        idle("random");
        #5000;
        auto_clear = 1'b0;
        rnd_rises += rises - r0;
        check_true($sformatf("random OOK: %0d rises, at least the %0d signatures set in and at most the bound %0d",
                             rises - r0, RND_SIGS, bound), rises - r0 >= RND_SIGS && rises - r0 <= bound);
        if (wake_valid === 1'b1)
            host_clear("random");
    endtask

    // An event case: a signature with `ev` run at the start of chip `at`, then no rise from it, then the clean
    // signature rises once. The event cases' failures are counted in event_failures too.
    // (Icarus 13 mishandles a case on a string: the event is an int code.)
    localparam int EV_PRE_EN = 1, EV_BIAS_OK = 2, EV_WAKE_CLR = 3, EV_RST_N = 4;
    int    ev_code = 0;
    string ev_name = "";

    task automatic case_event(input string name, input int code, input int at);
        int r0, f0;
        bit ok;
        f0 = failures;
        ev_name = name;
        ev_code = code;
        r0 = rises;
        push_signature(-1);
        hook_at = at;
        send_chips();
        idle(name);
        check_int({name, " mid-signature: wake_valid rises"}, 0, rises - r0);
        clean_signature({name, ": the next clean signature"}, ok);
        event_failures += failures - f0;
    endtask

    always @(hook_ev) begin
        case (ev_code)
            EV_PRE_EN: begin
                pre_en = 1'b0;
                #1000 check_bit("pre_en low: osc_en low", 1'b0, osc_en);
                #19000 pre_en = 1'b1;
            end
            EV_BIAS_OK: begin
                bias_ok = 1'b0;
                #1000 check_bit("bias_ok low: osc_en low", 1'b0, osc_en);
                #19000 bias_ok = 1'b1;
            end
            EV_WAKE_CLR: begin
                // held from chip 20 until 40 us after the signature's end (chips 20 to 29, then the idle)
                wake_clr = 1'b1;
                #(10 * CHIP_NS + 40000);
                check_bit("wake_clr held through the match: wake_valid", 1'b0, wake_valid);
                wake_clr = 1'b0;
                #1000 check_bit("wake_clr released after the match: wake_valid", 1'b0, wake_valid);
            end
            EV_RST_N: begin
                rst_n = 1'b0;
                #1;
                check_bit("rst_n low: wake_valid cleared at once", 1'b0, wake_valid);
                check_bit("rst_n low: osc_en", 1'b0, osc_en);
                #999 rst_n = 1'b1;
            end
            default: fail($sformatf("no event for code %0d (%s)", ev_code, ev_name));
        endcase
    end

    // The rst_n event: wake_valid is high (a matched signature left uncleared) when rst_n falls.
    task automatic case_rst_n();
        push_signature(-1);
        send_chips();
        idle("rst_n, first signature");
        check_bit("rst_n: wake_valid high before the reset", 1'b1, wake_valid);
        case_event("rst_n", EV_RST_N, 16);
    endtask

    // A wake rising edge at the timeout's clear. `where`: 0 at its start, 1 a quarter period in, 2 at its end,
    // 3 0.5 ns after its end.
    task automatic case_timeout(input int where);
        int f0, e0, n;
        bit ok;
        string what;
        what = $sformatf("wake edge at the timeout (%0d)", where);
        f0 = failures;
        // a one-chip pulse starts the oscillator; its fall is the reference; no edge follows
        wake = 1'b1;
        #(CHIP_NS + skew_ns) wake = 1'b0;
        n = 0;
        while (dut.timeout !== 1'b1 && n < 100) begin
            // poll each clk_osc edge, at most 100 (the timeout comes 29 clocks after the fall)
            @(posedge clk_osc or posedge dut.timeout);
            n++;
        end
        check_bit({what, ": the timeout came"}, 1'b1, dut.timeout);
        case (where)
            0: wake = 1'b1;
            1: begin #(half_ns / 2.0) wake = 1'b1; end
            2: begin @(negedge dut.timeout) wake = 1'b1; end
            default: begin @(negedge dut.timeout) #0.5 wake = 1'b1; end
        endcase
        #3000;
        // clean state: running (latch set, clock moving) or stopped (latch clear, clock low and still)
        e0 = clk_edges;
        check_bit({what, ": osc_en known"}, osc_en, osc_en);
        if (osc_en === 1'b1) begin
            tmo_running++;
            check_bit({what, ": running, the latch set"}, 1'b1, dut.run);
            #5000;
            check_true({what, ": running, clk_osc moves"}, clk_edges > e0);
        end else begin
            tmo_stopped++;
            check_bit({what, ": stopped, the latch clear"}, 1'b0, dut.run);
            check_bit({what, ": stopped, clk_osc low"}, 1'b0, clk_osc);
            #5000;
            check_int({what, ": stopped, clk_osc edges"}, 0, clk_edges - e0);
        end
        #(CHIP_NS - 8000) wake = 1'b0;
        idle(what);
        check_bit({what, ": wake_valid"}, 1'b0, wake_valid);
        clean_signature({what, ": the next clean signature"}, ok);
        event_failures += failures - f0;
    endtask

    task automatic case_osc_on();
        int f0, r0;
        f0 = failures;
        r0 = rises;
        osc_on = 1'b1;
        #5000;
        check_bit("osc_on: osc_en high with the receiver idle", 1'b1, osc_en);
        push_signature(-1);
        send_chips();
        #(IDLE_NS);
        check_int("osc_on: wake_valid rises on the clean signature", 1, rises - r0);
        check_bit("osc_on: wake_valid high", 1'b1, wake_valid);
        host_clear("osc_on");
        osc_on = 1'b0;
        wait_stopped("osc_on off");
        event_failures += failures - f0;
    endtask

    //---------------------------------------------------------------------------------------------------------
    // The run
    //---------------------------------------------------------------------------------------------------------
    function automatic int f_khz(input int i);
        return i == 0 ? 720 : 880;            // 800 kHz -10% and +10%
    endfunction

    function automatic int skew_of(input int i);
        return i == 0 ? 1500 : -1500;
    endfunction

    function automatic real start_of(input int i);
        return i == 0 ? 100.0 : (i == 1 ? 1000.0 : 1990.0);
    endfunction

    initial begin
        bit ok;
        // rst_n falls at 20 ns; the outputs are looked at from the next step on (an asynchronous reset acts on
        // its edge, so they are 0 from then)
        #20 rst_n = 1'b0;
        #0.001 looking = 1'b1;
        look();
        #1000;
        check_bit("reset: osc_en", 1'b0, osc_en);
        check_bit("reset: wake_valid", 1'b0, wake_valid);
        rst_n = 1'b1;
        #1000;
        for (int fi = 0; fi < 2; fi++) for (int si = 0; si < 2; si++) for (int pi = 0; pi < 3; pi++) begin
            half_ns  = 1.0e6 / (2.0 * f_khz(fi));
            skew_ns  = skew_of(si);
            start_ns = start_of(pi);
            setting  = $sformatf("%0d kHz, skew %0d ns, start %.2f us", f_khz(fi), skew_ns, start_ns / 1000.0);
            $display("# setting: %s", setting);
            clean_signature("signature", ok);
            case_inverted();
            case_1011();
            case_manchester();
            case_random();
            case_event("pre_en", EV_PRE_EN, 16);
            case_event("bias_ok", EV_BIAS_OK, 16);
            case_event("wake_clr", EV_WAKE_CLR, 20);
            for (int w = 0; w < 4; w++)
                case_timeout(w);
            case_rst_n();
            case_osc_on();
        end
        setting = "end";
        check_int("outputs seen unknown", 0, seen_unknown[0] + seen_unknown[1]);
        $display("# timeout cases: the latch ended running %0d times and stopped %0d times", tmo_running,
                 tmo_stopped);
        $display("corr_sig_runs = %0d", sig_runs);
        $display("corr_sig_rises = %0d", sig_rises);
        $display("corr_bad_rises = %0d", bad_rises);
        $display("corr_1011_rises = %0d", b1011_rises);
        $display("corr_manchester_rises = %0d", man_rises);
        $display("corr_random_chips = %0d", rnd_chips_sent);
        $display("corr_random_set_in = %0d", rnd_set_in);
        $display("corr_random_rises = %0d", rnd_rises);
        $display("corr_random_bound = %0d", rnd_bound);
        $display("corr_event_failures = %0d", event_failures);
        $display("corr_unknown_outputs = %0d", seen_unknown[0] + seen_unknown[1]);
        $display("corr_failures = %0d", failures);
        $display("corr_checks = %0d", checks);
        $display("# lofter_corr_tb: end");
        $finish;
    end
endmodule
