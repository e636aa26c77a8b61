//------------------------------------------------------------------------------
// tb_rq_ctl.sv  self-checking Icarus testbench of rq_ctl
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_rq_ctl;

    localparam real TREF = 1.666;       // 600 MHz
    localparam real TCTL = 8.0 * TREF;

    //--------------------------------------------------------------------------
    // Clocks
    //--------------------------------------------------------------------------
    logic clk_ref = 1'b0;
    always #(TREF / 2.0) clk_ref = ~clk_ref;
    logic [2:0] div = 3'd0;
    always @(posedge clk_ref) div <= div + 3'd1;
    wire clk_ctl = div[2];

    //--------------------------------------------------------------------------
    // DUT
    //--------------------------------------------------------------------------
    logic        rstb = 1'b1;
    logic        harm0 = 1'b0, harm1 = 1'b1, inwin = 1'b1;
    logic        late_force = 1'b0;
    logic [2:0]  late_from = 3'd4;       // late reads 1 in bands >= late_from
    logic        cact_up = 1'b0, cact_dn = 1'b0;
    logic [4:0]  strap_ctrl = 5'b00101;  // {warm, coarse_in_lock, dcc_en, auto_band, en}
    logic [1:0]  strap_band = 2'd2, strap_thr = 2'd3;
    logic [1:0]  reg_addr = 2'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;

    wire         preset, pfd_req, coarse_en, dcc_en, clr, locked, lol, cal_fail;
    wire  [1:0]  band, thr;
    wire  [3:0]  state;
    wire  [15:0] reg_rdata;
    wire         late = late_force | ({1'b0, band} >= late_from);

    rq_ctl dut (
        .clk_ctl(clk_ctl), .rstb(rstb),
        .late(late), .harm0(harm0), .harm1(harm1), .inwin(inwin),
        .cact_up(cact_up), .cact_dn(cact_dn),
        .strap_ctrl(strap_ctrl), .strap_band(strap_band), .strap_thr(strap_thr),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .preset(preset), .pfd_req(pfd_req), .coarse_en(coarse_en), .band(band), .thr(thr),
        .dcc_en(dcc_en), .clr(clr), .locked(locked), .lol(lol), .cal_fail(cal_fail),
        .state(state)
    );

    localparam logic [3:0] S_IDLE = 4'd0, S_SETTLE = 4'd1, S_PRESET = 4'd2, S_SEARCH = 4'd3,
                           S_ACQUIRE = 4'd4, S_LOCKED = 4'd5, S_HOLDOFF = 4'd6;

    //--------------------------------------------------------------------------
    // Catchers
    //--------------------------------------------------------------------------
    // A coarse pulse follows each reference edge while err_up or err_dn is set.
    // The catcher sets on the pulse and is held clear while clr, 200 ps late,
    // is high.
    logic err_up = 1'b0, err_dn = 1'b0;
    logic upc = 1'b0, dnc = 1'b0;
    always @(posedge clk_ref) if (err_up) begin #0.1 upc = 1'b1; #0.15 upc = 1'b0; end
    always @(posedge clk_ref) if (err_dn) begin #0.1 dnc = 1'b1; #0.15 dnc = 1'b0; end
    wire clr_a;
    assign #0.2 clr_a = clr;
    always @(clr_a or upc) if (clr_a) cact_up = 1'b0; else if (upc) cact_up = 1'b1;
    always @(clr_a or dnc) if (clr_a) cact_dn = 1'b0; else if (dnc) cact_dn = 1'b1;

    //--------------------------------------------------------------------------
    // Bookkeeping
    //--------------------------------------------------------------------------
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

    int c_rel = 0;
    always @(posedge rstb) c_rel = cyc;

    int c_pfd = -1, c_lock = -1, c_cf = -1, c_lol = -1, c_pre_r = -1, c_pre_f = -1;
    bit locked_seen = 1'b0, preset_seen = 1'b0;
    always @(posedge pfd_req)  c_pfd = cyc;
    always @(posedge locked)   begin c_lock = cyc; locked_seen = 1'b1; end
    always @(posedge cal_fail) c_cf = cyc;
    always @(posedge lol)      c_lol = cyc;
    always @(posedge preset)   begin c_pre_r = cyc; preset_seen = 1'b1; end
    always @(negedge preset)   c_pre_f = cyc;

    // distinct successive states and bands
    logic [3:0] trace [0:31];
    logic [1:0] btrace [0:31];
    int n_trace = 0, n_btrace = 0;
    always @(state) if (n_trace < 32) begin trace[n_trace] = state; n_trace++; end
    always @(band) if (n_btrace < 32) begin btrace[n_btrace] = band; n_btrace++; end
    function automatic string trace_str();
        string t = "";
        for (int i = 0; i < n_trace; i++) t = {t, $sformatf(" %0d", trace[i])};
        return t;
    endfunction
    function automatic string btrace_str();
        string t = "";
        for (int i = 0; i < n_btrace; i++) t = {t, $sformatf(" %0d", btrace[i])};
        return t;
    endfunction

    // X/Z test by XOR reduction (Icarus's $isunknown misreads concatenated nets)
    wire [31:0] outs_all = {preset, pfd_req, coarse_en, band, thr, dcc_en, clr, locked, lol,
                            cal_fail, state, reg_rdata};
    function automatic bit unknown_out();
        return (^outs_all) === 1'bx;
    endfunction

    bit mon_on = 1'b0;
    int x_err = 0, inv_err = 0;
    always @(clk_ref) if (mon_on) begin
        #0.05;
        if (unknown_out()) begin
            x_err++;
            if (x_err < 5) $display("X/Z on an output at t=%0.3f ns: %b", $realtime, outs_all);
        end
        if ((preset && (pfd_req || coarse_en)) || (coarse_en && !pfd_req) || (locked && !pfd_req)) begin
            inv_err++;
            if (inv_err < 5) $display("invariant broken at t=%0.3f ns", $realtime);
        end
    end

    //--------------------------------------------------------------------------
    // Helpers
    //--------------------------------------------------------------------------
    task automatic tick(input int n);
        repeat (n) @(posedge clk_ctl);
        #0.3;
    endtask

    task automatic clear_records();
        c_pfd = -1; c_lock = -1; c_cf = -1; c_lol = -1; c_pre_r = -1; c_pre_f = -1;
        locked_seen = 1'b0; preset_seen = 1'b0; n_trace = 0; n_btrace = 0;
    endtask

    // reset with straps, release mid-cycle
    task automatic start(input logic [4:0] sc, input logic [1:0] sb, input logic [1:0] st);
        #0.7 rstb = 1'b0;
        err_up = 1'b0; err_dn = 1'b0; late_force = 1'b0; late_from = 3'd4;
        harm0 = 1'b0; harm1 = 1'b1; inwin = 1'b1;
        strap_ctrl = sc; strap_band = sb; strap_thr = st;
        #0.05;
        check(preset === 1'b0 && pfd_req === 1'b0 && coarse_en === 1'b0 && clr === 1'b1 &&
              locked === 1'b0 && lol === 1'b0 && cal_fail === 1'b0 && state === S_IDLE &&
              thr === 2'b00 && band === sb && dcc_en === sc[2],
              "reset: outputs take their reset values at once; band and dcc_en follow the straps");
        tick(3);
        check(!unknown_out() && state === S_IDLE && pfd_req === 1'b0,
              "reset: outputs defined and idle while rstb is low with clk_ctl running");
        clear_records();
        @(posedge clk_ctl); #(TCTL * 0.4);
        rstb = 1'b1;
    endtask

    task automatic wait_lock(input int limit);
        for (int k = 0; k < limit && !locked; k++) tick(1);
    endtask

    task automatic host_write(input logic [1:0] a, input logic [15:0] d);
        @(negedge clk_ctl);
        reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(posedge clk_ctl); #0.3;
        reg_we = 1'b0; reg_wdata = 16'd0;
    endtask

    task automatic host_read(input logic [1:0] a, output logic [15:0] d);
        @(negedge clk_ctl);
        reg_addr = a;
        #1.0 d = reg_rdata;
    endtask

    //--------------------------------------------------------------------------
    // Cases
    //--------------------------------------------------------------------------
    int c0, k;
    bit ok;
    logic [15:0] rd;

    initial begin
        // reset from power-up
        #1.0 rstb = 1'b0;
        #0.1 mon_on = 1'b1;
        $display("case reset");
        start(5'b10101, 2'd2, 2'd3);

        // warm start: no preset, lock after 16 quiet cycles
        $display("case warm_lock");
        wait_lock(40);
        check(locked === 1'b1 && !preset_seen, "warm: locks without preset");
        check(c_pfd - c_rel == 4, $sformatf("warm: pfd_req on edge %0d after reset (4)", c_pfd - c_rel));
        check(c_lock - c_pfd >= 17 && c_lock - c_pfd <= 19,
              $sformatf("warm: lock %0d cycles after pfd_req (17..19)", c_lock - c_pfd));
        check(band === 2'd2 && coarse_en === 1'b0 && thr === 2'd0,
              "warm: band from BAND; coarse pump off and code 0 in lock");
        check(n_trace == 2 && trace[0] == S_ACQUIRE && trace[1] == S_LOCKED,
              {"warm: states ACQUIRE, LOCKED:", trace_str()});
        tick(40);
        check(locked === 1'b1 && lol === 1'b0, "warm: stays locked");

        // cold start with a fixed band: settle 8, preset 8, acquire
        $display("case cold_fixed");
        start(5'b00101, 2'd1, 2'd2);
        @(posedge preset); #0.3;
        check(pfd_req === 1'b0 && band === 2'd1 && state === S_PRESET,
              "cold fixed: PRESET in the BAND register's band");
        check(c_pre_r - c_rel == 12, $sformatf("cold fixed: preset on edge %0d after reset (12)", c_pre_r - c_rel));
        @(negedge preset); #0.3;
        check(c_pre_f - c_pre_r == 8, $sformatf("cold fixed: preset %0d cycles (8)", c_pre_f - c_pre_r));
        check(c_pfd == c_pre_f && coarse_en === 1'b1 && thr === 2'd2,
              "cold fixed: release with coarse_en and thr = THR");
        wait_lock(40);
        check(locked === 1'b1 && n_trace == 4 && trace[0] == S_SETTLE && trace[1] == S_PRESET &&
              trace[2] == S_ACQUIRE && trace[3] == S_LOCKED,
              {"cold fixed: SETTLE, PRESET, ACQUIRE, LOCKED:", trace_str()});

        // band search: late from band 2 on, band 1 chosen
        $display("case search");
        start(5'b00111, 2'd3, 2'd1);
        late_from = 3'd2;
        @(negedge preset); #0.3;
        check(band === 2'd1 && state === S_ACQUIRE, "search: band 1 chosen below the first late band");
        check(n_btrace == 4 && btrace[0] == 2'd0 && btrace[1] == 2'd1 && btrace[2] == 2'd2 &&
              btrace[3] == 2'd1, {"search: bands 0, 1, 2, then 1 from the strap's 3:", btrace_str()});
        check(c_pre_f - c_pre_r == 8 + 24 + 4,
              $sformatf("search: preset %0d cycles (8 + 3 x 8 + 4)", c_pre_f - c_pre_r));
        wait_lock(40);
        check(locked === 1'b1 && band === 2'd1, "search: locks in band 1");

        // none late: band 3
        $display("case search_none");
        start(5'b00111, 2'd0, 2'd1);
        @(negedge preset); #0.3;
        check(band === 2'd3 && c_pre_f - c_pre_r == 8 + 32,
              $sformatf("search none late: band 3 after %0d cycles of preset (40)", c_pre_f - c_pre_r));

        // band 0 late: cal_fail, hold-off, retry
        $display("case search_fail");
        start(5'b00111, 2'd0, 2'd1);
        late_from = 3'd0;
        tick(3 + 8 + 8 + 8 + 2);
        check(cal_fail === 1'b1 && state === S_HOLDOFF && preset === 1'b1 && pfd_req === 1'b0,
              "search fail: cal_fail, HOLDOFF with preset held");
        c0 = cyc;
        wait (state == S_PRESET); #0.3;
        check(cyc - c0 >= 30 && cyc - c0 <= 32,
              $sformatf("search fail: retry after %0d cycles of hold-off (32)", cyc - c0));
        late_from = 3'd3;
        wait_lock(80);
        check(locked === 1'b1 && band === 2'd2 && cal_fail === 1'b1,
              "search fail: the retry locks in band 2; cal_fail stays set");
        host_write(2'd3, 16'h0004);
        check(cal_fail === 1'b0 && locked === 1'b1, "STATUS write 1 clears cal_fail");

        // weak majority: 2 late reads of 4 are not late
        $display("case majority");
        start(5'b00111, 2'd0, 2'd1);
        late_from = 3'd4;
        wait (state == S_SEARCH); #0.3;
        tick(2);
        late_force = 1'b1; tick(2); late_force = 1'b0;
        tick(4);
        check(band === 2'd1, "majority: 2 of 4 late reads in band 0 move on to band 1");
        tick(2);
        late_force = 1'b1; tick(3); late_force = 1'b0;
        tick(3);
        check(band === 2'd0 && state === S_SEARCH, "majority: 3 of 4 late reads in band 1 pick band 0");
        tick(4);
        check(state === S_ACQUIRE && preset === 1'b0, "majority: release 4 cycles after the pick");

        // activity holds off lock; lock 16 quiet cycles after it stops
        $display("case activity");
        start(5'b10101, 2'd2, 2'd3);
        err_dn = 1'b1;
        tick(40);
        check(!locked_seen && state === S_ACQUIRE, "activity: no lock");
        @(posedge clk_ref); #0.5 err_dn = 1'b0;
        c0 = cyc;
        wait_lock(40);
        check(locked === 1'b1 && c_lock - c0 >= 17 && c_lock - c0 <= 21,
              $sformatf("activity: lock %0d cycles after the last activity (17..21)", c_lock - c0));

        // out of window holds off lock
        $display("case inwin");
        start(5'b10101, 2'd2, 2'd3);
        inwin = 1'b0;
        tick(40);
        check(!locked_seen, "inwin 0: no lock");
        inwin = 1'b1;
        tick(4);
        check(locked === 1'b1, "inwin 1: locks at once after quiet time");

        // pinned acquisition steps one band and re-presets
        $display("case pinned");
        start(5'b00111, 2'd0, 2'd1);
        late_from = 3'd3;
        @(negedge preset); #0.3;
        check(band === 2'd2, "pinned: search picks band 2");
        err_dn = 1'b1;
        c0 = cyc;
        @(posedge preset); #0.3;
        check(band === 2'd3 && state === S_PRESET && cyc - c0 >= 16 && cyc - c0 <= 22,
              $sformatf("pinned down: band 3, re-preset %0d cycles after release (16..22)", cyc - c0));
        err_dn = 1'b0;
        @(negedge preset); #0.3;
        check(state === S_ACQUIRE && c_pre_f - c_pre_r == 8, "pinned: re-release without a search");
        err_up = 1'b1;
        tick(30);
        check(band === 2'd3 && state === S_ACQUIRE, "pinned: one step an attempt");
        err_up = 1'b0;
        wait_lock(40);
        check(locked === 1'b1 && band === 2'd3, "pinned: locks in the new band");
        start(5'b00111, 2'd0, 2'd1);
        late_from = 3'd3;
        @(negedge preset); #0.3;
        err_up = 1'b1;
        @(posedge preset); #0.3;
        check(band === 2'd1, "pinned up: band 2 to 1");
        err_up = 1'b0;
        start(5'b00111, 2'd0, 2'd1);
        late_from = 3'd3;
        @(negedge preset); #0.3;
        inwin = 1'b0;
        c0 = cyc;
        @(posedge preset); #0.3;
        check(band === 2'd3 && cyc - c0 >= 16 && cyc - c0 <= 22,
              $sformatf("stalled short and quiet: band 2 to 3 after %0d cycles (16..22)", cyc - c0));
        inwin = 1'b1;
        start(5'b00101, 2'd2, 2'd1);
        @(negedge preset); #0.3;
        c0 = c_pre_r;
        err_dn = 1'b1;
        tick(30);
        check(band === 2'd2 && state === S_ACQUIRE && c_pre_r == c0,
              "pinned, auto_band 0: the band stays, no re-preset");
        err_dn = 1'b0;

        // pinned up at band 0 has no faster band: no step, time-out
        start(5'b10111, 2'd0, 2'd1);
        err_up = 1'b1;
        @(posedge cal_fail); #0.3;
        check(n_btrace == 0 && c_pre_r == c_cf && c_cf - c_pfd == 64,
              $sformatf("pinned up at band 0: no step, cal_fail %0d cycles after pfd_req (64), bands:%s",
                        c_cf - c_pfd, btrace_str()));
        err_up = 1'b0;

        // acquisition time-out: cal_fail, hold-off, whole retry
        $display("case timeout");
        start(5'b10101, 2'd2, 2'd3);
        harm1 = 1'b0;
        @(posedge pfd_req); c0 = cyc;
        @(posedge cal_fail); #0.3;
        check(c_cf - c0 == 64 && state === S_HOLDOFF && pfd_req === 1'b0 && preset === 1'b1,
              $sformatf("timeout: cal_fail %0d cycles after pfd_req (64), HOLDOFF", c_cf - c0));
        harm1 = 1'b1;
        wait_lock(80);
        check(locked === 1'b1 && cal_fail === 1'b1 && trace[n_trace - 2] == S_ACQUIRE &&
              trace[n_trace - 3] == S_PRESET, {"timeout: retry from preset locks:", trace_str()});

        // lock outputs
        $display("case lock_outputs");
        start(5'b11101, 2'd0, 2'd2);
        tick(5);
        check(coarse_en === 1'b1 && thr === 2'd2, "acquire: coarse_en 1, thr = THR");
        @(posedge locked); #0.01;
        check(coarse_en === 1'b1 && thr === 2'd2, "locked, coarse_in_lock 1: pump on, thr = THR");
        host_write(2'd0, 16'h0015);
        tick(1);
        check(coarse_en === 1'b0 && thr === 2'd0 && locked === 1'b1,
              "coarse_in_lock cleared while locked: pump off, code 0");

        // loss of lock by activity: one active window loses it
        $display("case loss_activity");
        start(5'b10101, 2'd2, 2'd1);
        wait_lock(40);
        tick(4);
        @(negedge clr);
        c0 = cyc;
        #0.3 err_dn = 1'b1;
        #(0.5 * TCTL) err_dn = 1'b0;
        tick(6);
        check(lol === 1'b1 && locked === 1'b0 && state === S_PRESET,
              "loss: one window with DN activity sets lol and re-presets");
        check(c_lol - c0 >= 2 && c_lol - c0 <= 4,
              $sformatf("loss: lol %0d cycles after the active window opened (2..4)", c_lol - c0));
        wait_lock(40);
        check(locked === 1'b1 && lol === 1'b1, "loss: relocks; lol sticky");
        host_write(2'd3, 16'h0002);
        check(lol === 1'b0, "STATUS write 1 clears lol");
        tick(4);
        clear_records();
        @(negedge clr);
        c0 = cyc;
        #0.3 err_up = 1'b1;
        #(0.5 * TCTL) err_up = 1'b0;
        tick(6);
        check(lol === 1'b1 && locked === 1'b0 && c_lol - c0 >= 2 && c_lol - c0 <= 4,
              $sformatf("loss: one window with UP activity sets lol after %0d cycles (2..4)",
                        c_lol - c0));

        // loss of lock by out-of-window
        $display("case loss_inwin");
        start(5'b10101, 2'd2, 2'd1);
        wait_lock(40);
        tick(4);
        c0 = cyc;
        inwin = 1'b0;
        tick(12);
        check(lol === 1'b1 && c_lol - c0 >= 7 && c_lol - c0 <= 11,
              $sformatf("inwin loss: lol %0d cycles after inwin fell (7..11)", c_lol - c0));
        inwin = 1'b1;

        // loss of lock by the harmonic samplers, re-acquisition with the search
        $display("case loss_harmonics");
        start(5'b00111, 2'd0, 2'd1);
        late_from = 3'd2;
        wait_lock(120);
        tick(6);
        c0 = cyc;
        clear_records();
        #(TCTL * 0.3) harm0 = 1'b1;
        tick(4);
        check(lol === 1'b1 && locked === 1'b0 && c_lol - c0 <= 3,
              $sformatf("harm loss: lol %0d cycles after harm0 rose (<= 3)", c_lol - c0));
        harm0 = 1'b0;
        wait_lock(120);
        check(locked === 1'b1 && band === 2'd1 && n_trace >= 4 && trace[0] == S_PRESET &&
              trace[1] == S_SEARCH, {"harm loss: whole search from preset:", trace_str()});

        // registers
        $display("case registers");
        start(5'b00101, 2'd1, 2'd2);
        tick(3);
        host_read(2'd0, rd); check(rd == 16'h0005, $sformatf("CTRL reads the strap (%h)", rd));
        host_read(2'd1, rd); check(rd == 16'h0001, $sformatf("BAND reads the strap (%h)", rd));
        host_read(2'd2, rd); check(rd == 16'h0002, $sformatf("THR reads the strap (%h)", rd));
        host_write(2'd2, 16'hfff1);
        host_read(2'd2, rd); check(rd == 16'h0001, "THR write");
        tick(1);
        check(thr === 2'd1, "THR write reaches thr on the next edge");
        wait_lock(60);
        host_write(2'd1, 16'h0003);
        host_read(2'd1, rd); check(rd == 16'h0003 && band === 2'd1 && locked === 1'b1,
                                   "BAND write while locked: read back, the lock undisturbed");
        host_read(2'd3, rd);
        check(rd == {4'd0, S_LOCKED, 2'd0, 2'd1, 4'b0001},
              $sformatf("STATUS: locked, band 1 in use, state 5 (%h)", rd));
        host_write(2'd0, 16'h0004);
        tick(1);
        check(state === S_IDLE && pfd_req === 1'b0 && dcc_en === 1'b1 && clr === 1'b1,
              "CTRL en 0: idle, duty loop on");
        host_write(2'd0, 16'h0000);
        check(dcc_en === 1'b0, "CTRL dcc_en 0");
        host_write(2'd0, 16'h0015);
        wait_lock(40);
        check(locked === 1'b1 && band === 2'd3, "CTRL en 1, warm: hot start in the written band");

        // asynchronous reset
        $display("case async_reset");
        #(TCTL * 0.3) rstb = 1'b0;
        #0.01;
        check(locked === 1'b0 && pfd_req === 1'b0 && coarse_en === 1'b0 && preset === 1'b0 &&
              clr === 1'b1 && state === S_IDLE && band === strap_band,
              "async reset: outputs reset at once, mid-cycle");
        check(!unknown_out(), "async reset: no X or Z");
        tick(2);
        rstb = 1'b1;
        tick(4);

        // monitors
        check(x_err == 0, $sformatf("no X or Z on any output after the first reset (%0d seen)", x_err));
        check(inv_err == 0, $sformatf("invariants held at every reference edge (%0d broken)", inv_err));

        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish;
    end

    initial begin
        #200000;
        $display("FAIL time limit reached");
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $finish;
    end

endmodule
