`timescale 1ns/1ps
// rq_ctl: start-up, lock detection and loss-of-lock control of redquad-dll.
// Design: architecture.md, "Start-up"; ports: doc/design.md. It is synthesisable, clocked by
// clk_ctl = f_ref / 8 (rq_div8), and runs in the whole-loop transistor bench through
// rq_ctl_cosim.sv (d_cosim, Icarus).
//
// Reset: rstb is asynchronous and active low. It asserts at once and releases through a
// two-flop synchroniser (rst_n). Every register is reset, so no output is X or Z after reset.
//
// Inputs:
//   late, harm0, harm1, cact_up, cact_dn come from rq_retime, asynchronous to clk_ctl. Each
//   passes a two-flop synchroniser (*_s), so a value seen by the logic was sampled two clk_ctl
//   edges earlier.
//   en, auto_band, warm, coarse_in_lock, dcc_en_cfg, band_cfg, thr_cfg are configuration (the
//   fields of CTRL, BAND and THR). A later step adds the host port, which writes them in the clk_ctl
//   domain, so they are not synchronised here. In this step they must stay static, or change only
//   while en = 0. The logic reads band_cfg only up to BAND and warm only when leaving IDLE.
//   thr_cfg and coarse_in_lock act at every edge. So a host band change takes effect through
//   en = 0, then en = 1 with warm = 1 (a hot start).
//
// Latency: with warm = 1, pfd_req rises on the 4th rising clk_ctl edge after rstb rises (2
// reset-synchroniser edges, IDLE -> BAND, BAND -> ACQUIRE). With warm = 0, preset rises on the
// 3rd edge and pfd_req on the 12th. rq_div8 holds clk_ctl during reset, so the logic gets no
// clock edge before rstb rises.
//
// States (the status code is `state`):
//   0 IDLE     en = 0, or reset just released. All loop controls off, clr held high.
//   1 PRESET   preset = 1 for PRESET_CYC = 8 cycles; pfd_req = 0, coarse_en = 0. Skipped if warm.
//   2 BAND     one cycle. band_q <= band_cfg. preset stays as it was: 1 in a cold start, 0 if warm.
//   3 SEARCH   slot for the band search; NOT BUILT (auto_band = 1 is handled like auto_band = 0).
//   4 ACQUIRE  preset = 0, pfd_req = 1, coarse_en = 1, thr = thr_cfg.
//   5 LOCKED   pfd_req = 1, coarse_en = coarse_in_lock, thr = 0 (about 20 ps). The catchers keep
//              running, so a lasting error above 20 ps shows up as activity.
//   6 LOST     after loss of lock: holds pfd_req = 1, coarse_en = 1, thr = thr_cfg. It stays here
//              until en = 0 or reset (re-acquisition is NOT BUILT).
//   Transitions: en = 0 -> IDLE from any state. IDLE -> PRESET (warm = 0) or BAND (warm = 1);
//   PRESET -> BAND after 8 cycles; BAND -> ACQUIRE (-> SEARCH once it is built);
//   ACQUIRE -> LOCKED; LOCKED -> LOST.
//   A cold start with auto_band = 0 holds preset high for 9 cycles (8 PRESET + 1 BAND). preset
//   falls on the same clk_ctl edge where pfd_req and coarse_en rise.
//
// Outputs: every output is a flop output, except two:
//   dcc_en = en & dcc_en_cfg, so the duty loop also runs during reset ("reset with the duty loop
//   on");
//   band = band_cfg while the band is not yet fixed (reset, IDLE, PRESET, BAND), and band_q from
//   ACQUIRE on. In this step band_q = band_cfg.
//   The other outputs come from flops loaded from the next state, so they change on the same edge
//   as `state`.
//
// clr policy (coarse activity windows). The catchers in rq_retime set on a level, stay set, and
// are held at 0 while clr is high:
//   - With en = 1, clr toggles every clk_ctl cycle: it is high for one cycle (clear), then low for
//     one cycle (the window). One window = two clk_ctl cycles. With en = 0, clr stays high.
//   - At the edge that ends a window (the edge where clr rises again), synchroniser stage 1 samples
//     the catchers. clr reaches the catcher only after clk-to-q plus the analog delay, so that
//     sample holds the whole window. At that same edge, win_v1 records "clr was low and pfd_req was
//     high in the cycle that just ended". win_v2 follows it one edge later, next to the
//     synchroniser's stage 2. So win_v2 marks the stage-2 value as a window sample of a running
//     loop, taken two edges earlier. Every window is used exactly once, and no window is
//     mis-assigned by the synchroniser's latency. A window before pfd_req rose (loop off) is never
//     counted as quiet.
//   - Blind time: the catcher is held clear during half of each two-cycle window (one clk_ctl
//     cycle = 8 reference cycles). An error that lasts one clk_ctl cycle or more (one coarse pulse
//     per reference cycle) always reaches an open window. A burst shorter than one cycle can be
//     missed.
//   - Quiet time is counted in clk_ctl cycles. Each quiet window adds 2 and an active window sets
//     it to 0. After 8 quiet windows in a row (16 cycles), the quiet condition holds.
//
// Lock: in ACQUIRE, LOCKED is entered when quiet >= QUIET_CYC (16) and the synchronised harmonic
// samplers read (harm0, harm1) = (0, 1). The earliest lock comes 17 to 18 cycles after pfd_req
// rises.
// Loss of lock: in LOCKED, activity in LOL_WIN (4) consecutive windows, or one synchronised
// reading of the harmonic samplers other than (0, 1), sets lol (sticky), clears locked and enters
// LOST.
// cal_fail: ACQUIRE that does not lock within ACQ_MAX (64) clk_ctl cycles, counted from the edge
// where pfd_req rises, sets cal_fail (sticky). Acquisition goes on: a later lock still enters
// LOCKED, and cal_fail stays as the record.
// lol and cal_fail clear only on reset in this step (the host's clear comes later).
//
// NOT BUILT in this step (TODO):
//   - band search (auto_band = 1): state SEARCH (code 3) is reserved. BAND goes to ACQUIRE for
//     either value of auto_band. `late` is synchronised but not used yet.
//   - pinned acquisition (one direction active for 16 cycles) -> one band step, re-preset,
//     re-release.
//   - re-acquisition after loss of lock with the whole band search from preset (R6). LOST only
//     holds pfd_req.
//   - after cal_fail, a retry after a hold-off.
//   - a duty-settle wait before PRESET: the DCD runs from reset, but no state waits for it.
//   - the host port and the CTRL/BAND/THR/STATUS registers (configuration is static inputs),
//     including the clearing of the sticky lol and cal_fail.
module rq_ctl (
    input  logic       clk_ctl,
    input  logic       rstb,
    // analog side, asynchronous to clk_ctl
    input  logic       late,
    input  logic       harm0,
    input  logic       harm1,
    input  logic       cact_up,
    input  logic       cact_dn,
    // configuration (CTRL, BAND, THR fields), clk_ctl domain, static in this step
    input  logic       en,
    input  logic       auto_band,
    input  logic       warm,
    input  logic       coarse_in_lock,
    input  logic       dcc_en_cfg,
    input  logic [1:0] band_cfg,
    input  logic [1:0] thr_cfg,
    // to the analog side
    output logic       preset,
    output logic       pfd_req,
    output logic       coarse_en,
    output logic [1:0] band,
    output logic [1:0] thr,
    output logic       dcc_en,
    output logic       clr,
    // status
    output logic       locked,
    output logic       lol,
    output logic       cal_fail,
    output logic [3:0] state
);

    localparam int PRESET_CYC = 8;   // preset length, clk_ctl cycles
    localparam int QUIET_CYC  = 16;  // quiet catchers needed for lock, clk_ctl cycles
    localparam int LOL_WIN    = 4;   // consecutive active windows that lose lock
    localparam int ACQ_MAX    = 64;  // acquisition time-out, clk_ctl cycles

    typedef enum logic [3:0] {
        S_IDLE    = 4'd0,
        S_PRESET  = 4'd1,
        S_BAND    = 4'd2,
        S_SEARCH  = 4'd3,  // reserved: band search, not built
        S_ACQUIRE = 4'd4,
        S_LOCKED  = 4'd5,
        S_LOST    = 4'd6
    } state_t;

    // ---------------------------------------------------------------- reset synchroniser
    logic [1:0] rst_sync;
    logic       rst_n;

    always_ff @(posedge clk_ctl or negedge rstb) begin
        if (!rstb) rst_sync <= 2'b00;
        else       rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_n = rst_sync[1];

    // ---------------------------------------------------------------- input synchronisers
    // order: {late, harm1, harm0, cact_dn, cact_up}
    logic [4:0] a_meta, a_sync;

    always_ff @(posedge clk_ctl or negedge rst_n) begin
        if (!rst_n) begin
            a_meta <= '0;
            a_sync <= '0;
        end else begin
            a_meta <= {late, harm1, harm0, cact_dn, cact_up};
            a_sync <= a_meta;
        end
    end

    logic late_s, harm1_s, harm0_s, cact_dn_s, cact_up_s;
    assign {late_s, harm1_s, harm0_s, cact_dn_s, cact_up_s} = a_sync;

    // Used by the band search (not built); named unused_* so that lint accepts it.
    logic unused_search;
    assign unused_search = late_s ^ auto_band;

    // ---------------------------------------------------------------- registers
    state_t     state_q, state_d;
    logic [2:0] pre_cnt;     // cycles spent in PRESET
    logic [5:0] acq_cnt;     // cycles spent in ACQUIRE, saturates at ACQ_MAX - 1
    logic [4:0] quiet_cnt;   // quiet time in clk_ctl cycles, saturates at QUIET_CYC
    logic [2:0] act_run;     // consecutive active windows while LOCKED
    logic       win_v1, win_v2;   // "the sample in a_meta / a_sync closes a window of a running loop"
    logic [1:0] band_q;
    logic       band_fix_q;  // band chosen: drive band_q, not band_cfg
    logic       preset_q, pfd_req_q, coarse_en_q, clr_q, locked_q, lol_q, cal_fail_q;
    logic [1:0] thr_q;

    // ---------------------------------------------------------------- window evaluation
    logic       harm_ok, act_s, win_act, win_quiet;
    logic [4:0] quiet_nxt;
    logic [2:0] act_run_nxt;
    logic       lock_now, lose_now, timeout;

    assign harm_ok   = !harm0_s && harm1_s;
    assign act_s     = cact_up_s || cact_dn_s;
    assign win_act   = win_v2 && act_s;
    assign win_quiet = win_v2 && !act_s;

    always_comb begin
        quiet_nxt = quiet_cnt;
        if (win_act)
            quiet_nxt = '0;
        else if (win_quiet)
            quiet_nxt = (quiet_cnt >= 5'(QUIET_CYC - 2)) ? 5'(QUIET_CYC) : quiet_cnt + 5'd2;
    end

    always_comb begin
        act_run_nxt = act_run;
        if (win_act)
            act_run_nxt = (act_run >= 3'(LOL_WIN)) ? 3'(LOL_WIN) : act_run + 3'd1;
        else if (win_quiet)
            act_run_nxt = '0;
    end

    assign lock_now = (state_q == S_ACQUIRE) && (quiet_nxt >= 5'(QUIET_CYC)) && harm_ok;
    assign lose_now = (state_q == S_LOCKED) && ((act_run_nxt >= 3'(LOL_WIN)) || !harm_ok);
    assign timeout  = (state_q == S_ACQUIRE) && !lock_now && (acq_cnt == 6'(ACQ_MAX - 1));

    // ---------------------------------------------------------------- next state
    always_comb begin
        state_d = state_q;
        if (!en) begin
            state_d = S_IDLE;
        end else begin
            case (state_q)
                S_IDLE:    if (warm) state_d = S_BAND;
                           else      state_d = S_PRESET;
                S_PRESET:  if (pre_cnt == 3'(PRESET_CYC - 1)) state_d = S_BAND;
                // TODO (band search, not built): if (auto_band) state_d = S_SEARCH;
                S_BAND:    state_d = S_ACQUIRE;
                S_SEARCH:  state_d = S_ACQUIRE;   // placeholder, unreachable in this step
                S_ACQUIRE: if (lock_now) state_d = S_LOCKED;
                S_LOCKED:  if (lose_now) state_d = S_LOST;
                S_LOST:    state_d = S_LOST;      // re-acquisition not built
                default:   state_d = S_IDLE;
            endcase
        end
    end

    // ---------------------------------------------------------------- sequential
    always_ff @(posedge clk_ctl or negedge rst_n) begin
        if (!rst_n) begin
            state_q     <= S_IDLE;
            pre_cnt     <= '0;
            acq_cnt     <= '0;
            quiet_cnt   <= '0;
            act_run     <= '0;
            win_v1      <= 1'b0;
            win_v2      <= 1'b0;
            band_q      <= 2'b00;
            band_fix_q  <= 1'b0;
            preset_q    <= 1'b0;
            pfd_req_q   <= 1'b0;
            coarse_en_q <= 1'b0;
            thr_q       <= 2'b00;
            clr_q       <= 1'b1;
            locked_q    <= 1'b0;
            lol_q       <= 1'b0;
            cal_fail_q  <= 1'b0;
        end else begin
            state_q <= state_d;

            pre_cnt <= (state_q == S_PRESET && state_d == S_PRESET) ? pre_cnt + 3'd1 : '0;

            if (state_d != S_ACQUIRE || state_q != S_ACQUIRE)
                acq_cnt <= '0;
            else if (acq_cnt != 6'(ACQ_MAX - 1))
                acq_cnt <= acq_cnt + 6'd1;

            quiet_cnt <= (state_q == S_ACQUIRE && state_d == S_ACQUIRE) ? quiet_nxt : '0;
            act_run   <= (state_q == S_LOCKED  && state_d == S_LOCKED)  ? act_run_nxt : '0;

            // window bookkeeping, aligned with the input synchroniser
            clr_q  <= (state_d == S_IDLE) ? 1'b1 : !clr_q;
            win_v1 <= !clr_q && pfd_req_q;
            win_v2 <= win_v1;

            // band: follows band_cfg until fixed (the band search will drive band_q)
            if (state_d == S_IDLE || state_d == S_PRESET || state_d == S_BAND)
                band_q <= band_cfg;
            band_fix_q <= !(state_d == S_IDLE || state_d == S_PRESET || state_d == S_BAND);

            // registered outputs, decoded from the next state
            preset_q    <= (state_d == S_PRESET) ||
                           (preset_q && (state_d == S_BAND || state_d == S_SEARCH));
            pfd_req_q   <= (state_d == S_ACQUIRE) || (state_d == S_LOCKED) || (state_d == S_LOST);
            coarse_en_q <= (state_d == S_ACQUIRE) || (state_d == S_LOST) ||
                           (state_d == S_LOCKED && coarse_in_lock);
            thr_q       <= (state_d == S_LOCKED) ? 2'b00 : thr_cfg;
            locked_q    <= (state_d == S_LOCKED);
            if (lose_now && state_d == S_LOST)   lol_q      <= 1'b1;
            if (timeout && state_d == S_ACQUIRE) cal_fail_q <= 1'b1;
        end
    end

    // ---------------------------------------------------------------- outputs
    assign preset    = preset_q;
    assign pfd_req   = pfd_req_q;
    assign coarse_en = coarse_en_q;
    assign band      = band_fix_q ? band_q : band_cfg;
    assign thr       = thr_q;
    assign dcc_en    = en && dcc_en_cfg;
    assign clr       = clr_q;
    assign locked    = locked_q;
    assign lol       = lol_q;
    assign cal_fail  = cal_fail_q;
    assign state     = state_q;

endmodule
