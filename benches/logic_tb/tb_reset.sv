//------------------------------------------------------------------------------
// tb_reset.sv  unknown outputs of rq_ctl and its wrapper after reset
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_reset;

    //--------------------------------------------------------------------------
    // rq_ctl, analog inputs unknown while reset is held
    //--------------------------------------------------------------------------
    logic        clk_ctl = 1'b0;
    logic        rstb = 1'b1;
    logic        late = 1'bx, harm0 = 1'bx, harm1 = 1'bx, inwin = 1'bx;
    logic        cact_up = 1'bx, cact_dn = 1'bx;
    logic [4:0]  strap_ctrl = 5'b00111;
    logic [1:0]  strap_band = 2'd2, strap_thr = 2'd1;
    logic [1:0]  reg_addr = 2'd3;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;

    wire         preset, pfd_req, coarse_en, dcc_en, clr, locked, lol, cal_fail;
    wire  [1:0]  band, thr;
    wire  [3:0]  state;
    wire  [15:0] reg_rdata;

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

    wire [31:0] outs = {preset, pfd_req, coarse_en, band, thr, dcc_en, clr, locked, lol,
                        cal_fail, state, reg_rdata};

    //--------------------------------------------------------------------------
    // Wrapper, rstb high from time 0 and the other inputs 0, as the decks start it
    //--------------------------------------------------------------------------
    logic [16:0] din = 17'h10000;
    wire  [15:0] dout;

    rq_ctl_cosim wrap (.din(din), .dout(dout));

    //--------------------------------------------------------------------------
    // Counting
    //--------------------------------------------------------------------------
    int unknowns = 0, samples = 0, pass_errors = 0;

    function automatic int count_x32(input logic [31:0] v);
        int n = 0;
        for (int i = 0; i < 32; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        return n;
    endfunction

    task automatic sample(input string where);
        int n;
        n = count_x32(outs) + count_x32({16'd0, dout});
        samples++;
        if (n > 0 && unknowns < 20)
            $display("unknown output bits: %0d at %s, t %0.3f ns: %b %b", n, where, $realtime,
                     outs, dout);
        unknowns += n;
        if (dout !== wrap.core_out) begin
            if (pass_errors < 20)
                $display("wrapper output %b against its core's %b at %s, t %0.3f ns", dout,
                         wrap.core_out, where, $realtime);
            pass_errors++;
        end
    endtask

    // before its first reset the wrapper must hold its outputs at 0
    task automatic sample_wrapper(input string where);
        int n;
        n = count_x32({16'd0, dout});
        samples++;
        if (n > 0)
            $display("unknown output bits: %0d at %s, t %0.3f ns: %b", n, where, $realtime, dout);
        unknowns += n;
        if (dout !== 16'h0000) begin
            $display("wrapper output %b before reset at %s", dout, where);
            pass_errors++;
        end
    endtask

    // a fixed pseudo-random pattern on the analog inputs
    logic [15:0] lfsr = 16'hace1;
    task automatic scramble();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        {late, harm0, harm1, inwin, cact_up, cact_dn} = lfsr[5:0];
        reg_addr = lfsr[9:8];
        din[15:10] = lfsr[15:10];
    endtask

    task automatic clocks(input int n);
        repeat (n) begin
            #5 clk_ctl = 1'b1; din[0] = 1'b1;
            #1 sample("after a rising edge");
            #4 clk_ctl = 1'b0; din[0] = 1'b0;
            scramble();
            #1 sample("before a rising edge");
        end
    endtask

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------
    initial begin
        // the deck's reset: rstb falls near 1 ns, no clock, analog inputs unknown
        #0.5 sample_wrapper("wrapper before reset");
        #0.5 rstb = 1'b0; din[16] = 1'b0;
        #1 sample("reset held, no clock");
        #10 sample("reset held, no clock");

        // release with known inputs, then run
        scramble();
        #3 rstb = 1'b1;
        din[16] = 1'b1;
        din[9:1] = 9'b1_1_0_0_1_10_01;
        #1 sample("reset released");
        clocks(400);

        // reset mid-cycle with the clock running, warm straps
        #2 rstb = 1'b0; din[16] = 1'b0;
        strap_ctrl = 5'b10101;
        #0.1 sample("reset asserted mid-cycle");
        clocks(3);
        rstb = 1'b1; din[16] = 1'b1;
        clocks(200);

        if (pass_errors > 0)
            $fatal(1, "wrapper outputs wrong in %0d samples", pass_errors);
        $display("RESULT reset_unknowns %0d samples %0d", unknowns, samples);
        $finish;
    end

endmodule
