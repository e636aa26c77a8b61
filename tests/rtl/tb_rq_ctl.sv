`timescale 1ns/1ps
// tb_rq_ctl: self-checking Icarus bench for rtl/rq_ctl.sv (iverilog -g2012).
// The reference clock runs at 600 MHz and clk_ctl = ref / 8 (13.3 ns), as in the loop.
// Catcher model (rq_retime): while the test sets err_up or err_dn, a coarse pump pulse (upc/dnc,
// 150 ps) follows each reference rising edge by 100 ps. hold_up models a pump held on. The catcher
// sets on the level and stays set. It is held at 0 while clr, delayed 200 ps (clk-to-q plus the
// analog path), is high.
// Cases: reset values, warm start, cold start, activity, burst phases (no window lost), pinned
// pump, wrong harmonics, lock outputs (coarse_en/thr), loss of lock by activity and by harmonics,
// cal_fail timing, en = 0, auto_band = 1, asynchronous reset in LOST. The bench also checks, at
// every reference edge, that no output is X or Z after the first reset, and some invariants.
// It ends with the line "N passed, N failed" (checks).
module tb_rq_ctl;

    localparam real TREF = 1.666;       // ns, 600 MHz
    localparam real TCTL = 8.0 * TREF;  // clk_ctl period

    // ------------------------------------------------------------------ clocks
    logic clk_ref = 1'b0;
    always #(TREF / 2.0) clk_ref = ~clk_ref;
    logic [2:0] div = 3'd0;
    always @(posedge clk_ref) div <= div + 3'd1;
    wire clk_ctl = div[2];

    // ------------------------------------------------------------------ DUT
    logic       rstb = 1'b1;
    logic       late = 1'b0, harm0 = 1'b0, harm1 = 1'b1;
    logic       en = 1'b1, auto_band = 1'b0, warm = 1'b1, coarse_in_lock = 1'b0, dcc_en_cfg = 1'b1;
    logic [1:0] band_cfg = 2'd2, thr_cfg = 2'd3;
    logic       cact_up = 1'b0, cact_dn = 1'b0;

    wire        preset, pfd_req, coarse_en, dcc_en, clr, locked, lol, cal_fail;
    wire [1:0]  band, thr;
    wire [3:0]  state;

    rq_ctl dut (
        .clk_ctl(clk_ctl), .rstb(rstb),
        .late(late), .harm0(harm0), .harm1(harm1), .cact_up(cact_up), .cact_dn(cact_dn),
        .en(en), .auto_band(auto_band), .warm(warm), .coarse_in_lock(coarse_in_lock),
        .dcc_en_cfg(dcc_en_cfg), .band_cfg(band_cfg), .thr_cfg(thr_cfg),
        .preset(preset), .pfd_req(pfd_req), .coarse_en(coarse_en), .band(band), .thr(thr),
        .dcc_en(dcc_en), .clr(clr), .locked(locked), .lol(lol), .cal_fail(cal_fail),
        .state(state)
    );

    localparam logic [3:0] S_IDLE = 4'd0, S_PRESET = 4'd1, S_BAND = 4'd2, S_ACQUIRE = 4'd4,
                           S_LOCKED = 4'd5, S_LOST = 4'd6;

    // ------------------------------------------------------------------ catcher model
    logic err_up = 1'b0, err_dn = 1'b0, hold_up = 1'b0;
    logic upc = 1'b0, dnc = 1'b0;
    always @(posedge clk_ref) if (err_up) begin #0.1 upc = 1'b1; #0.15 upc = 1'b0; end
    always @(posedge clk_ref) if (err_dn) begin #0.1 dnc = 1'b1; #0.15 dnc = 1'b0; end
    wire upc_l = upc | hold_up;
    wire clr_a;
    assign #0.2 clr_a = clr;
    always @(clr_a or upc_l) if (clr_a) cact_up = 1'b0; else if (upc_l) cact_up = 1'b1;
    always @(clr_a or dnc)   if (clr_a) cact_dn = 1'b0; else if (dnc)   cact_dn = 1'b1;

    real t_last_act = 0.0;
    always @(posedge upc_l or posedge dnc) t_last_act = $realtime;

    // ------------------------------------------------------------------ bookkeeping
    int n_pass = 0, n_fail = 0;
    task automatic check(input bit cond, input string msg);
        if (cond) n_pass++;
        else begin
            n_fail++;
            $display("FAIL %s (t=%0.3f ns, state=%0d)", msg, $realtime, state);
        end
    endtask

    int cyc = 0;
    always @(posedge clk_ctl) cyc++;

    int c_pfd = -1, c_lock = -1, c_cf = -1, c_lol = -1, c_pre_r = -1, c_pre_f = -1;
    bit preset_seen = 1'b0, locked_seen = 1'b0;
    always @(posedge pfd_req)  c_pfd  = cyc;
    always @(posedge locked)   begin c_lock = cyc; locked_seen = 1'b1; end
    always @(posedge cal_fail) c_cf   = cyc;
    always @(posedge lol)      c_lol  = cyc;
    always @(posedge preset)   begin c_pre_r = cyc; preset_seen = 1'b1; end
    always @(negedge preset)   c_pre_f = cyc;

    // state trace (distinct successive states)
    logic [3:0] trace [0:15];
    int n_trace = 0;
    always @(state) if (n_trace < 16) begin trace[n_trace] = state; n_trace++; end
    function automatic string trace_str();
        string t = "";
        for (int i = 0; i < n_trace; i++) t = {t, $sformatf(" %0d", trace[i])};
        return t;
    endfunction

    // All outputs as one vector. X/Z test by XOR reduction: Icarus 13's $isunknown on a
    // concatenation of nets answers 1 for known values, so it is not used here.
    wire [15:0] outs_all = {preset, pfd_req, coarse_en, band, thr, dcc_en, clr, locked, lol,
                            cal_fail, state};
    function automatic bit unknown_out();
        return (^outs_all) === 1'bx;
    endfunction

    // global monitors at every reference edge after the first reset
    bit mon_on = 1'b0;
    int x_err = 0, inv_err = 0;
    always @(clk_ref) if (mon_on) begin
        #0.05;
        if (unknown_out()) begin
            x_err++;
            if (x_err < 5) $display("X/Z on an output at t=%0.3f ns: %b %b %b %b %b %b %b %b %b %b %b", $realtime, preset, pfd_req, coarse_en, band, thr, dcc_en, clr, locked, lol, cal_fail, state);
        end
        if ((preset && (pfd_req || coarse_en)) || (coarse_en && !pfd_req) ||
            (locked && !pfd_req) || (dcc_en !== (en && dcc_en_cfg))) begin
            inv_err++;
            if (inv_err < 5) $display("invariant broken at t=%0.3f ns", $realtime);
        end
    end

    // ------------------------------------------------------------------ helpers
    task automatic tick(input int n);
        repeat (n) @(posedge clk_ctl);
        #0.3;
    endtask

    task automatic clear_records();
        c_pfd = -1; c_lock = -1; c_cf = -1; c_lol = -1; c_pre_r = -1; c_pre_f = -1;
        preset_seen = 1'b0; locked_seen = 1'b0; n_trace = 0;
    endtask

    // reset with a configuration, release mid-cycle
    task automatic start(input bit w, input bit cil, input logic [1:0] bcfg,
                         input logic [1:0] tcfg, input bit ab, input bit en_v);
        #0.7 rstb = 1'b0;
        err_up = 1'b0; err_dn = 1'b0; hold_up = 1'b0;
        harm0 = 1'b0; harm1 = 1'b1; late = 1'b0;
        warm = w; coarse_in_lock = cil; band_cfg = bcfg; thr_cfg = tcfg; auto_band = ab;
        en = en_v; dcc_en_cfg = 1'b1;
        #0.05;
        check(preset === 1'b0 && pfd_req === 1'b0 && coarse_en === 1'b0 && clr === 1'b1 &&
              locked === 1'b0 && lol === 1'b0 && cal_fail === 1'b0 && state === S_IDLE &&
              thr === 2'b00 && band === bcfg && dcc_en === en_v,
              "reset: outputs take their reset values at once");
        tick(3);
        check(!unknown_out() && state === S_IDLE && pfd_req === 1'b0,
              "reset: outputs defined and idle while rstb is low with clk_ctl running");
        clear_records();
        @(posedge clk_ctl); #(TCTL * 0.4);
        rstb = 1'b1;
    endtask

    // wait for locked with a cycle limit
    task automatic wait_lock(input int limit);
        int k;
        for (k = 0; k < limit && !locked; k++) tick(1);
    endtask

    // a burst of n pump pulses, starting at the next reference edge
    task automatic burst_up(input int n);
        @(posedge clk_ref); #0.5 err_up = 1'b1;
        repeat (n) @(posedge clk_ref);
        #0.5 err_up = 1'b0;
    endtask

    // ------------------------------------------------------------------ cases
    int c0, k, ph;
    real t_stop;
    bit ok, any_lock;

    initial begin
        // ---------------- reset test: first reset from power-up
        #1.0 rstb = 1'b0;
        #0.1 mon_on = 1'b1;
        $display("case reset");
        start(1'b1, 1'b0, 2'd2, 2'd3, 1'b0, 1'b1);

        // ---------------- warm start locks after quiet catchers and right harmonics
        $display("case warm_lock");
        late = 1'b1;   // late is not used in this step: must change nothing
        wait_lock(40);
        check(locked === 1'b1 && state === S_LOCKED, "warm: locks");
        check(!preset_seen, "warm: preset never asserted");
        check(c_lock - c_pfd >= 17 && c_lock - c_pfd <= 19,
              $sformatf("warm: lock %0d cycles after pfd_req (17..19)", c_lock - c_pfd));
        check(lol === 1'b0 && cal_fail === 1'b0 && pfd_req === 1'b1 && band === 2'd2,
              "warm: lol 0, cal_fail 0, pfd_req 1, band = band_cfg");
        check(n_trace == 3 && trace[0] == S_BAND && trace[1] == S_ACQUIRE &&
              trace[2] == S_LOCKED, {"warm: state sequence BAND, ACQUIRE, LOCKED:", trace_str()});
        tick(40);
        check(locked === 1'b1 && lol === 1'b0, "warm: stays locked with quiet catchers");

        // ---------------- cold start: preset 8 (+1 BAND) cycles, then acquire and lock
        $display("case cold_start");
        start(1'b0, 1'b0, 2'd1, 2'd2, 1'b0, 1'b1);
        @(posedge preset); #0.3;
        check(pfd_req === 1'b0 && coarse_en === 1'b0 && band === 2'd1 && state === S_PRESET,
              "cold: PRESET with pfd_req 0, coarse_en 0, band = band_cfg");
        @(negedge preset); #0.3;
        check(c_pre_f - c_pre_r == 9, $sformatf("cold: preset high %0d cycles (8 PRESET + 1 BAND)",
                                                c_pre_f - c_pre_r));
        check(c_pfd == c_pre_f && pfd_req === 1'b1 && coarse_en === 1'b1 && thr === 2'd2 &&
              state === S_ACQUIRE, "cold: preset falls as pfd_req, coarse_en rise; thr = thr_cfg");
        wait_lock(40);
        check(locked === 1'b1, "cold: locks");
        check(n_trace == 4 && trace[0] == S_PRESET && trace[1] == S_BAND &&
              trace[2] == S_ACQUIRE && trace[3] == S_LOCKED,
              {"cold: state sequence PRESET, BAND, ACQUIRE, LOCKED:", trace_str()});

        // ---------------- activity keeps it from locking; lock follows 16 quiet cycles
        $display("case activity");
        start(1'b1, 1'b0, 2'd2, 2'd3, 1'b0, 1'b1);
        err_dn = 1'b1;
        tick(50);
        check(!locked_seen && state === S_ACQUIRE, "activity: no lock under continuous activity");
        @(posedge clk_ref); #0.5 err_dn = 1'b0;
        t_stop = $realtime; c0 = cyc;
        wait_lock(40);
        check(locked === 1'b1, "activity: locks once quiet");
        check(c_lock - c0 >= 17 && c_lock - c0 <= 21,
              $sformatf("activity: lock %0d cycles after the last activity (17..21)", c_lock - c0));
        check(($realtime - t_last_act) >= 16.0 * TCTL, "activity: quiet >= 16 clk_ctl cycles before lock");

        // ---------------- no window lost: 1-cycle bursts every 14 cycles at all phases
        $display("case bursts");
        start(1'b1, 1'b0, 2'd2, 2'd3, 1'b0, 1'b1);
        any_lock = 1'b0;
        for (k = 0; k < 24; k++) begin
            burst_up(9);                          // 9 pulses: one clk_ctl cycle plus one
            for (ph = 0; ph < 14 * 8 + 3 - 9; ph++) @(posedge clk_ref);  // phase walks 3 refs a burst
            if (locked_seen) any_lock = 1'b1;
        end
        check(!any_lock, "bursts: a 9-pulse burst every 14 cycles is caught at every phase");
        tick(24);
        check(locked === 1'b1, "bursts: locks after the bursts stop");

        // ---------------- pinned pump (held on) counts as activity
        $display("case pinned");
        start(1'b1, 1'b0, 2'd2, 2'd3, 1'b0, 1'b1);
        hold_up = 1'b1;
        tick(50);
        check(!locked_seen, "pinned: no lock while the pump is held on");
        hold_up = 1'b0;
        wait_lock(30);
        check(locked === 1'b1, "pinned: locks after release");

        // ---------------- wrong harmonics keep it from locking
        $display("case harmonics");
        start(1'b1, 1'b0, 2'd2, 2'd3, 1'b0, 1'b1);
        harm0 = 1'b1; harm1 = 1'b1;
        tick(30);
        check(!locked_seen, "harm (1,1): no lock");
        start(1'b1, 1'b0, 2'd2, 2'd3, 1'b0, 1'b1);
        harm0 = 1'b1; harm1 = 1'b0;
        tick(30);
        check(!locked_seen, "harm (1,0): no lock");
        start(1'b1, 1'b0, 2'd2, 2'd3, 1'b0, 1'b1);
        harm0 = 1'b0; harm1 = 1'b0;                // delay 2T
        tick(70);
        check(!locked_seen && state === S_ACQUIRE, "harm (0,0): no lock in 70 cycles");
        check(cal_fail === 1'b1 && c_cf - c_pfd == 64,
              $sformatf("harm (0,0): cal_fail %0d cycles after pfd_req (64)", c_cf - c_pfd));
        harm1 = 1'b1;
        tick(4);
        check(locked === 1'b1 && cal_fail === 1'b1,
              "harm: locks when the harmonics come right; cal_fail stays set (sticky)");

        // ---------------- lock changes coarse_en and thr
        $display("case lock_outputs");
        start(1'b1, 1'b0, 2'd0, 2'd3, 1'b0, 1'b1);
        tick(5);
        check(state === S_ACQUIRE && coarse_en === 1'b1 && thr === 2'd3 && pfd_req === 1'b1,
              "acquire: coarse_en 1, thr = thr_cfg, pfd_req 1");
        @(posedge locked); #0.01;
        check(coarse_en === 1'b0 && thr === 2'd0 && pfd_req === 1'b1,
              "locked, coarse_in_lock 0: coarse_en 0, thr 0 on the lock edge");
        start(1'b1, 1'b1, 2'd0, 2'd2, 1'b0, 1'b1);
        tick(5);
        check(coarse_en === 1'b1 && thr === 2'd2, "acquire: thr = 2");
        @(posedge locked); #0.01;
        check(coarse_en === 1'b1 && thr === 2'd0, "locked, coarse_in_lock 1: coarse_en 1, thr 0");

        // ---------------- loss of lock: 3 active windows keep lock, 4 lose it
        $display("case loss_activity");
        start(1'b1, 1'b0, 2'd2, 2'd1, 1'b0, 1'b1);
        wait_lock(40);
        tick(4);
        @(negedge clr);                            // a window opens (clk edge E)
        #0.3 err_up = 1'b1;                        // windows E, E+2, E+4 active
        #(5.5 * TCTL - 0.3) err_up = 1'b0;         // off in the blind cycle E+5
        #(2.0 * TCTL) err_up = 1'b1;               // window E+6 quiet; on at E+7.5
        #(6.0 * TCTL) err_up = 1'b0;               // windows E+8, E+10, E+12 active
        tick(20);
        check(locked === 1'b1 && lol === 1'b0,
              "loss: runs of 3 active windows (split by a quiet one) keep lock");
        c0 = cyc;
        err_up = 1'b1;
        tick(14);
        check(lol === 1'b1 && locked === 1'b0 && state === S_LOST,
              "loss: continuous activity sets lol, clears locked, state LOST");
        check(c_lol - c0 >= 7 && c_lol - c0 <= 11,
              $sformatf("loss: lol %0d cycles after activity began (7..11)", c_lol - c0));
        check(pfd_req === 1'b1 && coarse_en === 1'b1 && thr === 2'd1,
              "LOST: holds pfd_req, coarse_en 1, thr = thr_cfg");
        err_up = 1'b0;
        tick(30);
        check(lol === 1'b1 && locked === 1'b0 && state === S_LOST, "loss: lol sticky, stays LOST");

        // ---------------- asynchronous reset in LOST (reset test)
        $display("case async_reset");
        #(TCTL * 0.3) rstb = 1'b0;
        #0.01;
        check(lol === 1'b0 && locked === 1'b0 && pfd_req === 1'b0 && coarse_en === 1'b0 &&
              preset === 1'b0 && clr === 1'b1 && state === S_IDLE && cal_fail === 1'b0,
              "async reset: all outputs reset at once, mid-cycle");
        check(!unknown_out(), "async reset: no X or Z");
        tick(2);
        rstb = 1'b1;

        // ---------------- loss of lock by the harmonic samplers
        $display("case loss_harmonics");
        start(1'b1, 1'b0, 2'd2, 2'd3, 1'b0, 1'b1);
        wait_lock(40);
        tick(6);
        c0 = cyc;
        #(TCTL * 0.3) harm0 = 1'b1;
        tick(4);
        check(lol === 1'b1 && locked === 1'b0 && state === S_LOST && c_lol - c0 <= 3,
              $sformatf("harm loss: lol %0d cycles after harm0 rose (<= 3)", c_lol - c0));

        // ---------------- no lock within 64 cycles sets cal_fail
        $display("case cal_fail");
        start(1'b1, 1'b0, 2'd2, 2'd3, 1'b0, 1'b1);
        err_up = 1'b1;
        @(posedge pfd_req); c0 = cyc;
        repeat (63) @(posedge clk_ctl); #0.3;
        check(cal_fail === 1'b0, "cal_fail: still 0 after 63 cycles");
        tick(1);
        check(cal_fail === 1'b1 && c_cf - c0 == 64 && locked === 1'b0 && lol === 1'b0,
              $sformatf("cal_fail: set %0d cycles after pfd_req (64)", c_cf - c0));
        tick(10);
        check(cal_fail === 1'b1 && state === S_ACQUIRE, "cal_fail: sticky, acquisition goes on");
        err_up = 1'b0;

        // ---------------- en = 0 idles everything
        $display("case en_off");
        start(1'b0, 1'b1, 2'd3, 2'd3, 1'b0, 1'b0);
        ok = 1'b1;
        for (k = 0; k < 40; k++) begin
            tick(1);
            if (!(preset === 1'b0 && pfd_req === 1'b0 && coarse_en === 1'b0 && dcc_en === 1'b0 &&
                  clr === 1'b1 && state === S_IDLE && locked === 1'b0)) ok = 1'b0;
        end
        check(ok, "en 0: idle for 40 cycles (preset, pfd_req, coarse_en, dcc_en 0, clr 1)");
        #(TCTL * 0.3) en = 1'b1; warm = 1'b1;
        wait_lock(40);
        check(locked === 1'b1 && dcc_en === 1'b1, "en 1: starts and locks");
        #(TCTL * 0.3) en = 1'b0;
        tick(1);
        check(preset === 1'b0 && pfd_req === 1'b0 && coarse_en === 1'b0 && dcc_en === 1'b0 &&
              locked === 1'b0 && clr === 1'b1 && state === S_IDLE,
              "en 0 while LOCKED: idle after one edge");

        // ---------------- auto_band = 1 behaves as 0 in this step
        $display("case auto_band");
        start(1'b0, 1'b0, 2'd3, 2'd0, 1'b1, 1'b1);
        @(negedge preset); #0.3;
        check(band === 2'd3 && state === S_ACQUIRE && c_pre_f - c_pre_r == 9,
              "auto_band 1: same as 0 (band = band_cfg, no SEARCH)");
        wait_lock(40);
        check(locked === 1'b1 && band === 2'd3, "auto_band 1: locks on band_cfg");

        // ---------------- monitors
        tick(2);
        check(x_err == 0, $sformatf("no X or Z on any output after the first reset (%0d seen)", x_err));
        check(inv_err == 0, $sformatf("invariants held at every reference edge (%0d broken)", inv_err));

        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end

    // a hard limit on simulated time
    initial begin
        #200000;
        $display("FAIL time limit reached");
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $finish;
    end

endmodule
