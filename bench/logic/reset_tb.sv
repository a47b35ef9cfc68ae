// Reset test: no output of mist_quad_ctrl may be x or z during or after reset.
`timescale 1ns / 1ps

module reset_tb;

    localparam int RESET_CYCLES = 8;
    localparam int RUN_CYCLES = 3000;
    localparam int OUTPUTS = 15;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       fb_slow, near, bb;
    logic       reg_we;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;

    logic [7:0] reg_rdata;
    logic       ring_en, preset, psel, cp_en, inj_en;
    logic [3:0] band;
    logic [1:0] icp, nsel;
    logic [5:0] trim;
    logic       locked, lost, cal_done, cal_fail, nsel_err;

    mist_quad_ctrl dut (.*);

    always #2 clk_ref = ~clk_ref;

    // one flag for each output port, raised at its first unknown sample
    logic [OUTPUTS-1:0] unknown = '0;
    int samples = 0;

    task automatic sample();
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(reg_rdata), $isunknown(ring_en), $isunknown(preset), $isunknown(psel),
               $isunknown(cp_en), $isunknown(inj_en), $isunknown(band), $isunknown(icp),
               $isunknown(nsel), $isunknown(trim), $isunknown(locked), $isunknown(lost),
               $isunknown(cal_done), $isunknown(cal_fail), $isunknown(nsel_err)};
        unknown |= now;
        samples++;
    endtask

    initial begin
        int fb_phase;

        // Inputs from the analog side are unknown while the supply and the ring come up.
        rst_n = 1'b0;
        fb_slow = 1'bx;
        near = 1'bx;
        bb = 1'bx;
        reg_we = 1'b0;
        reg_addr = 3'd0;
        reg_wdata = 8'd0;

        #0.5 sample();
        repeat (RESET_CYCLES) begin
            @(posedge clk_ref) #0.5 sample();
            @(negedge clk_ref) #0.5 sample();
        end

        // Release between edges, then drive a plausible loop: fb_slow near fref/8, near mostly high, bb random.
        fb_slow = 1'b0;
        near = 1'b0;
        bb = 1'b0;
        @(negedge clk_ref) rst_n = 1'b1;
        fb_phase = 0;
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge clk_ref);
            fb_phase = (fb_phase + 1) % 8;
            fb_slow = fb_phase < 4;
            near = cycle > 1000 ? ($urandom_range(15) != 0) : 1'b0;
            bb = $urandom_range(1);
            reg_addr = 3'($urandom_range(7));
            #0.5 sample();
            @(posedge clk_ref) #0.5 sample();
        end

        $display("reset samples = %0d", samples);
        $display("reset_locked = %0d", locked);
        $display("reset_x = %0d", $countones(unknown));
        $finish;
    end

endmodule
