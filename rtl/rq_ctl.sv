//------------------------------------------------------------------------------
// rq_ctl.sv  sequencer, band search, lock control and host registers
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module rq_ctl (
    input  logic        clk_ctl,
    input  logic        rstb,

    // rq_retime, asynchronous to clk_ctl
    input  logic        late,
    input  logic        harm0,
    input  logic        harm1,
    input  logic        inwin,
    input  logic        cact_up,
    input  logic        cact_dn,

    // power-on values of CTRL, BAND and THR (tie-offs)
    input  logic [4:0]  strap_ctrl,
    input  logic [1:0]  strap_band,
    input  logic [1:0]  strap_thr,

    // host port
    input  logic [1:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // loop controls
    output logic        preset,
    output logic        pfd_req,
    output logic        coarse_en,
    output logic [1:0]  band,
    output logic [1:0]  thr,
    output logic        dcc_en,
    output logic        clr,

    // status
    output logic        locked,
    output logic        lol,
    output logic        cal_fail,
    output logic [3:0]  state
);

    //--------------------------------------------------------------------------
    // Constants
    //--------------------------------------------------------------------------
    localparam int DUTY_CYC   = 8;    // duty-settle wait
    localparam int PRESET_CYC = 8;    // vctl to v_g
    localparam int WAIT_CYC   = 4;    // line settles after a band switch
    localparam int VOTE_CYC   = 4;    // reads of late per band
    localparam int QUIET_CYC  = 16;   // coarse silence needed for lock
    localparam int PIN_WIN    = 8;    // one-sided windows that step the band (16 cycles)
    localparam int LOL_WIN    = 4;    // out-of-window windows that lose lock
    localparam int ACQ_MAX    = 64;   // acquisition time-out
    localparam int HOLD_CYC   = 32;   // hold-off before a retry

    localparam logic [1:0] A_CTRL = 2'd0, A_BAND = 2'd1, A_THR = 2'd2, A_STATUS = 2'd3;

    typedef enum logic [3:0] {
        S_IDLE    = 4'd0,
        S_SETTLE  = 4'd1,
        S_PRESET  = 4'd2,
        S_SEARCH  = 4'd3,
        S_ACQUIRE = 4'd4,
        S_LOCKED  = 4'd5,
        S_HOLDOFF = 4'd6
    } state_t;

    //--------------------------------------------------------------------------
    // Reset synchroniser
    //--------------------------------------------------------------------------
    logic [1:0] rst_sync;
    logic       rst_n;

    always_ff @(posedge clk_ctl or negedge rstb) begin
        if (!rstb) rst_sync <= 2'b00;
        else       rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_n = rst_sync[1];

    //--------------------------------------------------------------------------
    // Input synchronisers
    //--------------------------------------------------------------------------
    logic [5:0] a_meta, a_sync;

    always_ff @(posedge clk_ctl or negedge rst_n) begin
        if (!rst_n) begin
            a_meta <= '0;
            a_sync <= '0;
        end else begin
            a_meta <= {late, inwin, harm1, harm0, cact_dn, cact_up};
            a_sync <= a_meta;
        end
    end

    logic late_s, inwin_s, harm1_s, harm0_s, cact_dn_s, cact_up_s;
    assign {late_s, inwin_s, harm1_s, harm0_s, cact_dn_s, cact_up_s} = a_sync;

    //--------------------------------------------------------------------------
    // Host registers
    //--------------------------------------------------------------------------
    logic       booted_q;
    logic [4:0] ctrl_q;
    logic [1:0] band_reg_q, thr_reg_q;
    logic       lol_q, cal_fail_q;
    logic       lol_set, cal_fail_set;

    logic en_c, auto_c, dcc_c, cil_c, warm_c;
    assign {warm_c, cil_c, dcc_c, auto_c, en_c} = ctrl_q;

    logic wr_ctrl, wr_band, wr_thr, wr_status;
    assign wr_ctrl   = reg_we && reg_addr == A_CTRL;
    assign wr_band   = reg_we && reg_addr == A_BAND;
    assign wr_thr    = reg_we && reg_addr == A_THR;
    assign wr_status = reg_we && reg_addr == A_STATUS;

    // The registers reset to constants, then take the straps on the first edge.
    always_ff @(posedge clk_ctl or negedge rst_n) begin
        if (!rst_n) begin
            booted_q   <= 1'b0;
            ctrl_q     <= 5'b00100;
            band_reg_q <= 2'd0;
            thr_reg_q  <= 2'd0;
            lol_q      <= 1'b0;
            cal_fail_q <= 1'b0;
        end else begin
            booted_q <= 1'b1;
            if (!booted_q) begin
                ctrl_q     <= strap_ctrl;
                band_reg_q <= strap_band;
                thr_reg_q  <= strap_thr;
            end else begin
                if (wr_ctrl) ctrl_q     <= reg_wdata[4:0];
                if (wr_band) band_reg_q <= reg_wdata[1:0];
                if (wr_thr)  thr_reg_q  <= reg_wdata[1:0];
            end

            // write 1 to clear, a new event first
            if (lol_set)                        lol_q      <= 1'b1;
            else if (wr_status && reg_wdata[1]) lol_q      <= 1'b0;
            if (cal_fail_set)                   cal_fail_q <= 1'b1;
            else if (wr_status && reg_wdata[2]) cal_fail_q <= 1'b0;
        end
    end

    logic unused_wdata;
    assign unused_wdata = ^reg_wdata[15:5];

    //--------------------------------------------------------------------------
    // State registers
    //--------------------------------------------------------------------------
    state_t     state_q, state_d;
    logic [6:0] cnt_q, cnt_d;
    logic [1:0] band_q, band_d;
    logic [2:0] votes_q, votes_d;
    logic       pick_q, pick_d;
    logic       step_used_q, step_used_d;
    logic       restep_q, restep_d;

    logic       clr_q, win_v1, win_v2;
    logic [4:0] quiet_q;
    logic [2:0] bad_q;
    logic [3:0] pin_q, stall_q;
    logic       pin_up_q;
    logic       preset_q, pfd_req_q, coarse_en_q, locked_q;
    logic [1:0] thr_q;

    //--------------------------------------------------------------------------
    // Window evaluation
    //--------------------------------------------------------------------------
    // One window is two cycles of clr (one clear, one open). win_v2 marks the
    // synchronised sample that closes a window of a running loop.
    logic       harm_ok, act_s, one_sided, win_act, win_quiet, win_out;
    logic [4:0] quiet_nxt;
    logic [2:0] bad_nxt;
    logic [3:0] pin_nxt, stall_nxt;
    logic       pin_up_nxt;
    logic       lock_now, lose_now, pinned, stalled, step_up, step_ok, timeout;

    assign harm_ok   = !harm0_s && harm1_s;
    assign act_s     = cact_up_s || cact_dn_s;
    assign one_sided = cact_up_s ^ cact_dn_s;
    assign win_act   = win_v2 && act_s;
    assign win_quiet = win_v2 && !act_s;
    assign win_out   = win_v2 && !inwin_s;

    always_comb begin
        quiet_nxt = quiet_q;
        if (win_act)
            quiet_nxt = '0;
        else if (win_quiet)
            quiet_nxt = (quiet_q >= 5'(QUIET_CYC - 2)) ? 5'(QUIET_CYC) : quiet_q + 5'd2;

        bad_nxt = bad_q;
        if (win_out)
            bad_nxt = (bad_q >= 3'(LOL_WIN)) ? 3'(LOL_WIN) : bad_q + 3'd1;
        else if (win_v2)
            bad_nxt = '0;

        pin_nxt    = pin_q;
        pin_up_nxt = pin_up_q;
        if (win_v2) begin
            if (!one_sided)
                pin_nxt = '0;
            else if (pin_q == '0 || pin_up_q != cact_up_s)
                pin_nxt = 4'd1;
            else if (pin_q < 4'(PIN_WIN))
                pin_nxt = pin_q + 4'd1;
            if (one_sided)
                pin_up_nxt = cact_up_s;
        end

        // quiet, out of window and short: the fine pump alone is held at the
        // window's bottom, below the coarse threshold
        stall_nxt = stall_q;
        if (win_v2) begin
            if (act_s || inwin_s || late_s)
                stall_nxt = '0;
            else if (stall_q < 4'(PIN_WIN))
                stall_nxt = stall_q + 4'd1;
        end
    end

    // A coarse pulse needs an error above Td, at least 52 ps at code 0, while lock holds
    // the error within inwin's 22 ps, so one window with coarse activity loses lock.
    assign lock_now = (quiet_nxt >= 5'(QUIET_CYC)) && harm_ok && inwin_s;
    assign lose_now = win_act || (bad_nxt >= 3'(LOL_WIN)) || !harm_ok;

    // A band step is decided at a window only, in the direction that the run of one-sided
    // windows held. A saturated pin must not read the catchers between windows, where an
    // UP pin at band 0 would otherwise turn into a step up to a slower band.
    assign pinned   = win_v2 && pin_nxt >= 4'(PIN_WIN);
    assign stalled  = win_v2 && stall_nxt >= 4'(PIN_WIN);
    // pinned up: the line is slow at the top of the window, so a faster band
    assign step_up  = stalled || !pin_up_nxt;
    assign step_ok  = auto_c && !step_used_q && (step_up ? band_q != 2'd3 : band_q != 2'd0);
    assign timeout  = cnt_q == 7'(ACQ_MAX - 1);

    //--------------------------------------------------------------------------
    // Next state
    //--------------------------------------------------------------------------
    logic [2:0] votes_all;
    assign votes_all = votes_q + {2'b00, late_s};

    always_comb begin
        state_d      = state_q;
        cnt_d        = (cnt_q == '1) ? cnt_q : cnt_q + 7'd1;
        band_d       = band_q;
        votes_d      = votes_q;
        pick_d       = pick_q;
        step_used_d  = step_used_q;
        restep_d     = restep_q;
        lol_set      = 1'b0;
        cal_fail_set = 1'b0;

        if (!booted_q) begin
            band_d  = strap_band;
        end else if (!en_c) begin
            state_d = S_IDLE;
            band_d  = band_reg_q;
        end else begin
            case (state_q)
                S_IDLE: begin
                    band_d = band_reg_q;
                    if (warm_c) state_d = S_ACQUIRE;
                    else        state_d = S_SETTLE;
                end

                S_SETTLE:
                    if (cnt_q == 7'(DUTY_CYC - 1)) begin
                        state_d  = S_PRESET;
                        band_d   = auto_c ? 2'd0 : band_reg_q;
                        restep_d = 1'b0;
                    end

                S_PRESET:
                    if (cnt_q == 7'(PRESET_CYC - 1)) begin
                        if (auto_c && !restep_q) begin
                            state_d = S_SEARCH;
                            band_d  = 2'd0;
                            votes_d = '0;
                            pick_d  = 1'b0;
                        end else begin
                            state_d = S_ACQUIRE;
                        end
                    end

                // per band: wait, then a majority of 4 reads of late
                S_SEARCH:
                    if (pick_q) begin
                        if (cnt_q == 7'(WAIT_CYC - 1)) state_d = S_ACQUIRE;
                    end else if (cnt_q >= 7'(WAIT_CYC)) begin
                        votes_d = votes_all;
                        if (cnt_q == 7'(WAIT_CYC + VOTE_CYC - 1)) begin
                            cnt_d   = '0;
                            votes_d = '0;
                            if (votes_all >= 3'd3) begin
                                if (band_q == 2'd0) begin
                                    state_d      = S_HOLDOFF;
                                    cal_fail_set = 1'b1;
                                end else begin
                                    band_d = band_q - 2'd1;
                                    pick_d = 1'b1;
                                end
                            end else if (band_q == 2'd3) begin
                                state_d = S_ACQUIRE;
                            end else begin
                                band_d = band_q + 2'd1;
                            end
                        end
                    end

                S_ACQUIRE:
                    if (lock_now) begin
                        state_d = S_LOCKED;
                    end else if ((pinned || stalled) && step_ok) begin
                        state_d     = S_PRESET;
                        band_d      = step_up ? band_q + 2'd1 : band_q - 2'd1;
                        step_used_d = 1'b1;
                        restep_d    = 1'b1;
                    end else if (timeout) begin
                        state_d      = S_HOLDOFF;
                        cal_fail_set = 1'b1;
                    end

                // every re-acquisition runs the whole search from preset
                S_LOCKED:
                    if (lose_now) begin
                        state_d  = S_PRESET;
                        band_d   = auto_c ? 2'd0 : band_reg_q;
                        restep_d = 1'b0;
                        lol_set  = 1'b1;
                    end

                S_HOLDOFF:
                    if (cnt_q == 7'(HOLD_CYC - 1)) begin
                        state_d  = S_PRESET;
                        band_d   = auto_c ? 2'd0 : band_reg_q;
                        restep_d = 1'b0;
                    end

                default: state_d = S_IDLE;
            endcase
        end

        if (state_d != state_q) cnt_d = '0;
        if (state_d == S_IDLE || state_d == S_SETTLE || state_d == S_HOLDOFF) begin
            step_used_d = 1'b0;
        end
        if (state_q == S_LOCKED && state_d == S_PRESET) step_used_d = 1'b0;
    end

    //--------------------------------------------------------------------------
    // Sequential
    //--------------------------------------------------------------------------
    always_ff @(posedge clk_ctl or negedge rst_n) begin
        if (!rst_n) begin
            state_q     <= S_IDLE;
            cnt_q       <= '0;
            band_q      <= 2'd0;
            votes_q     <= '0;
            pick_q      <= 1'b0;
            step_used_q <= 1'b0;
            restep_q    <= 1'b0;
            clr_q       <= 1'b1;
            win_v1      <= 1'b0;
            win_v2      <= 1'b0;
            quiet_q     <= '0;
            bad_q       <= '0;
            pin_q       <= '0;
            stall_q     <= '0;
            pin_up_q    <= 1'b0;
            preset_q    <= 1'b0;
            pfd_req_q   <= 1'b0;
            coarse_en_q <= 1'b0;
            thr_q       <= 2'd0;
            locked_q    <= 1'b0;
        end else begin
            state_q     <= state_d;
            cnt_q       <= cnt_d;
            band_q      <= band_d;
            votes_q     <= votes_d;
            pick_q      <= pick_d;
            step_used_q <= step_used_d;
            restep_q    <= restep_d;

            // catcher windows, aligned with the input synchroniser
            clr_q  <= (state_d == S_IDLE) ? 1'b1 : !clr_q;
            win_v1 <= !clr_q && pfd_req_q;
            win_v2 <= win_v1;

            quiet_q <= (state_q == S_ACQUIRE && state_d == S_ACQUIRE) ? quiet_nxt : '0;
            bad_q   <= (state_q == S_LOCKED  && state_d == S_LOCKED)  ? bad_nxt   : '0;
            if (state_q == S_ACQUIRE && state_d == S_ACQUIRE) begin
                pin_q   <= pin_nxt;
                stall_q <= stall_nxt;
                pin_up_q <= pin_up_nxt;
            end else begin
                pin_q   <= '0;
                stall_q <= '0;
            end

            // outputs decoded from the next state
            preset_q    <= state_d == S_PRESET || state_d == S_SEARCH || state_d == S_HOLDOFF;
            pfd_req_q   <= state_d == S_ACQUIRE || state_d == S_LOCKED;
            coarse_en_q <= state_d == S_ACQUIRE || (state_d == S_LOCKED && cil_c);
            thr_q       <= (state_d == S_LOCKED && !cil_c) ? 2'd0 : thr_reg_q;
            locked_q    <= state_d == S_LOCKED;
        end
    end

    //--------------------------------------------------------------------------
    // Outputs
    //--------------------------------------------------------------------------
    // Until the straps are loaded, band and dcc_en follow the straps, so the
    // line and the duty loop run in their power-on setting during reset.
    assign preset    = preset_q;
    assign pfd_req   = pfd_req_q;
    assign coarse_en = coarse_en_q;
    assign band      = booted_q ? band_q : strap_band;
    assign thr       = thr_q;
    assign dcc_en    = booted_q ? dcc_c : strap_ctrl[2];
    assign clr       = clr_q;
    assign locked    = locked_q;
    assign lol       = lol_q;
    assign cal_fail  = cal_fail_q;
    assign state     = state_q;

    always_comb begin
        case (reg_addr)
            A_CTRL:   reg_rdata = {11'd0, ctrl_q};
            A_BAND:   reg_rdata = {14'd0, band_reg_q};
            A_THR:    reg_rdata = {14'd0, thr_reg_q};
            default:  reg_rdata = {4'd0, state_q, 2'd0, band, 1'b0, cal_fail_q, lol_q, locked_q};
        endcase
    end

endmodule
