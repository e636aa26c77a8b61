//------------------------------------------------------------------------------
// lock_tb.sv  routed rq_ctl held in lock, for switching activity
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module lock_tb;

    // clk_ctl at 700 MHz / 8
    localparam real HALF_NS   = 5.714;
    localparam int  WARM_CYC  = 400;
    localparam int  DUMP_CYC  = 1000;

    logic        clk_ctl = 1'b0;
    logic        rstb    = 1'b0;
    logic [15:0] reg_rdata;
    logic [3:0]  state;
    logic [1:0]  band, thr;
    logic        preset, pfd_req, coarse_en, dcc_en, clr, locked, lol, cal_fail;
    logic        late;
    int          held;

    always #(HALF_NS) clk_ctl = ~clk_ctl;

    // The search reads late from band 2 on and so settles in band 1. In lock the line's
    // delay is T, so late and harm1 are high, inwin is high and the coarse catchers are quiet.
    // Straps: enable, auto band, duty loop on. The host port is idle on the status word.
    assign late = locked || band >= 2'd2;

    rq_ctl dut (
        .clk_ctl(clk_ctl), .rstb(rstb),
        .late(late), .harm0(1'b0), .harm1(1'b1), .inwin(1'b1), .cact_up(1'b0), .cact_dn(1'b0),
        .strap_ctrl(5'b00111), .strap_band(2'd0), .strap_thr(2'd0),
        .reg_addr(2'd3), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata(reg_rdata),
        .preset(preset), .pfd_req(pfd_req), .coarse_en(coarse_en), .band(band), .thr(thr),
        .dcc_en(dcc_en), .clr(clr), .locked(locked), .lol(lol), .cal_fail(cal_fail),
        .state(state));

    initial begin
        #20 rstb = 1'b1;
        repeat (WARM_CYC) @(posedge clk_ctl);

        // every pin of the netlist's cells, one level below the top
        $dumpfile("lock.vcd");
        $dumpvars(2, lock_tb.dut);
        held = 0;
        repeat (DUMP_CYC) begin
            @(posedge clk_ctl);
            if (locked === 1'b1) held++;
        end
        $dumpoff;
        $display("RESULT locked_cycles %0d of %0d band %0d", held, DUMP_CYC, band);
        $finish;
    end

endmodule
