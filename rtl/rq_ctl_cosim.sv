//------------------------------------------------------------------------------
// rq_ctl_cosim.sv  rq_ctl with one input and one output vector, for d_cosim
//------------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim maps the first item of a deck's port list to the most significant
// bit. The host port is held idle: decks set the registers through the straps.
//
//   din  [16:0]  rstb late harm0 harm1 inwin cact_up cact_dn en auto_band warm
//                coarse_in_lock dcc_en_cfg band_cfg1 band_cfg0 thr_cfg1 thr_cfg0 clk_ctl
//   dout [15:0]  preset pfd_req coarse_en band1 band0 thr1 thr0 dcc_en clr
//                locked lol cal_fail st3 st2 st1 st0
module rq_ctl_cosim (
    input  wire [16:0] din,
    output wire [15:0] dout
);

    // Reset comes from the deck alone. A timed event here lets ngspice step back
    // behind Icarus, which cannot roll back, and the run aborts.
    wire       rstb_core = din[16];

    // Outputs held at 0 until the first reset, so the bridges never drive unknowns
    reg        reset_seen = 1'b0;

    always @(negedge rstb_core) reset_seen <= 1'b1;

    wire       preset, pfd_req, coarse_en, dcc_en, clr, locked, lol, cal_fail;
    wire [1:0] band, thr;
    wire [3:0] state;
    wire [15:0] unused_rdata;

    rq_ctl u_ctl (
        .clk_ctl    (din[0]),
        .rstb       (rstb_core),
        .late       (din[15]),
        .harm0      (din[14]),
        .harm1      (din[13]),
        .inwin      (din[12]),
        .cact_up    (din[11]),
        .cact_dn    (din[10]),
        .strap_ctrl ({din[7], din[6], din[5], din[8], din[9]}),
        .strap_band (din[4:3]),
        .strap_thr  (din[2:1]),
        .reg_addr   (2'd0),
        .reg_wdata  (16'd0),
        .reg_we     (1'b0),
        .reg_rdata  (unused_rdata),
        .preset     (preset),
        .pfd_req    (pfd_req),
        .coarse_en  (coarse_en),
        .band       (band),
        .thr        (thr),
        .dcc_en     (dcc_en),
        .clr        (clr),
        .locked     (locked),
        .lol        (lol),
        .cal_fail   (cal_fail),
        .state      (state)
    );

    wire [15:0] core_out = {preset, pfd_req, coarse_en, band, thr, dcc_en, clr,
                            locked, lol, cal_fail, state};

    assign dout = reset_seen ? core_out : 16'h0000;

endmodule
