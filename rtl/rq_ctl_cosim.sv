`timescale 1ns/1ps
// rq_ctl_cosim: the d_cosim wrapper of rq_ctl, with one input vector and one output vector
// (ngspice d_cosim, simulation="ivlng", Icarus). It is for simulation only and is never
// synthesised.
//
// Bit order: d_cosim maps the items of a deck's port list to a vector port in concatenation
// order. The first item listed is the most significant bit (ngspice icarus_shim.c:
// "bit = pp->bits - bit - 1"). tests/cases/cosim_smoke.cir confirms it with asymmetric codes
// (band_cfg = 2, thr_cfg = 1, state = 5): if the order were reversed, the deck would fail.
//
// din[15:0], the deck's input list in this order:
//   din[15] rstb         async reset, active low
//   din[14] late         rq_retime
//   din[13] harm0        rq_retime (clk90 sampler)
//   din[12] harm1        rq_retime (clk270 sampler)
//   din[11] cact_up      rq_retime catcher
//   din[10] cact_dn      rq_retime catcher
//   din[9]  en           CTRL
//   din[8]  auto_band    CTRL (band search not built: treated as 0)
//   din[7]  warm         CTRL (1: no preset, acquire from the present vctl)
//   din[6]  coarse_in_lock  CTRL
//   din[5]  dcc_en_cfg   CTRL
//   din[4]  band_cfg[1]  BAND
//   din[3]  band_cfg[0]  BAND
//   din[2]  thr_cfg[1]   THR
//   din[1]  thr_cfg[0]   THR
//   din[0]  clk_ctl      rq_div8 output
//   deck:  [rstb late harm0 harm1 cact_up cact_dn en auto_band warm coarse_in_lock dcc_en_cfg
//           band_cfg1 band_cfg0 thr_cfg1 thr_cfg0 clk_ctl]
//
// dout[15:0], the deck's output list in this order:
//   dout[15] preset      rq_lf
//   dout[14] pfd_req     rq_retime
//   dout[13] coarse_en   rq_cp_c en
//   dout[12] band[1]     band1
//   dout[11] band[0]     band0
//   dout[10] thr[1]      rq_lockctl thr1
//   dout[9]  thr[0]      rq_lockctl thr0
//   dout[8]  dcc_en      rq_dcd
//   dout[7]  clr         rq_retime
//   dout[6]  locked      status
//   dout[5]  lol         status (sticky)
//   dout[4]  cal_fail    status (sticky)
//   dout[3]  state[3]    status: state code, see rq_ctl.sv
//   dout[2]  state[2]
//   dout[1]  state[1]
//   dout[0]  state[0]
//   deck:  [preset pfd_req coarse_en band1 band0 thr1 thr0 dcc_en clr locked lol cal_fail
//           st3 st2 st1 st0]
//
// Power-on: ivlng drives every input to 0 when the simulation starts, but an always block that
// starts with rstb already at 0 sees no negedge and would stay X until a clock edge. rq_div8 is
// held in reset with the logic, so during reset there may be no clock edge at all. The wrapper
// therefore gives the core one reset pulse of its own: rstb_core = 1 until 0.2 ns, 0 until 0.5 ns,
// and din[15] after that. During that first 0.5 ns, dout is forced to 0 (what d_cosim also starts
// its outputs at). From 0.5 ns on, every output comes from a reset register or from a
// configuration input, so no output is ever X or Z.
module rq_ctl_cosim (
    input  wire [15:0] din,
    output wire [15:0] dout
);

    reg por_force = 1'b1;   // the wrapper drives the core reset
    reg por_val   = 1'b1;

    initial begin
        #0.2 por_val   = 1'b0;   // a definite negedge: every register resets
        #0.3 por_force = 1'b0;   // hand reset over to din[15]
    end

    wire       rstb_core = por_force ? por_val : din[15];

    wire       preset, pfd_req, coarse_en, dcc_en, clr, locked, lol, cal_fail;
    wire [1:0] band, thr;
    wire [3:0] state;

    rq_ctl u_ctl (
        .clk_ctl        (din[0]),
        .rstb           (rstb_core),
        .late           (din[14]),
        .harm0          (din[13]),
        .harm1          (din[12]),
        .cact_up        (din[11]),
        .cact_dn        (din[10]),
        .en             (din[9]),
        .auto_band      (din[8]),
        .warm           (din[7]),
        .coarse_in_lock (din[6]),
        .dcc_en_cfg     (din[5]),
        .band_cfg       (din[4:3]),
        .thr_cfg        (din[2:1]),
        .preset         (preset),
        .pfd_req        (pfd_req),
        .coarse_en      (coarse_en),
        .band           (band),
        .thr            (thr),
        .dcc_en         (dcc_en),
        .clr            (clr),
        .locked         (locked),
        .lol            (lol),
        .cal_fail       (cal_fail),
        .state          (state)
    );

    wire [15:0] core_out = {preset, pfd_req, coarse_en, band, thr, dcc_en, clr,
                            locked, lol, cal_fail, state};

    assign dout = por_force ? 16'h0000 : core_out;

endmodule
