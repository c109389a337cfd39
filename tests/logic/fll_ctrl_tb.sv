`timescale 1ps / 1ps

module fll_ctrl_tb;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic [4:0] m = 5'd16;
    logic       div = 1'b0;
    logic       vc_high = 1'b0;
    logic       vc_low = 1'b0;
    logic [63:0] div_at = 64'd0;

    logic [2:0] band;
    logic [4:0] trim;
    logic       step, step_y, pre, en_core, lock, cal_done, cal_fail, s;
    logic [3:0] p;
    logic [31:0] observe;

    always #2000 clk = ~clk;

    fll_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .m(m), .en(en), .div(div), .vc_high(vc_high), .vc_low(vc_low),
        .band(band), .trim(trim), .step(step), .step_y(step_y), .p(p), .s(s), .pre(pre),
        .en_core(en_core), .lock(lock), .cal_done(cal_done), .cal_fail(cal_fail)
    );

    assign observe = {12'd0, cal_fail, cal_done, lock, en_core, pre, s, p, step_y, step, trim, band};

    // four 15-bit delays in ps from the bench's write, a 500 ps DIV pulse at each nonzero one;
    // bit 15 of each field toggles so that every write is an event
    task automatic pulse(input logic [14:0] delay);
        #(delay);
        div = 1'b1;
        #500;
        div = 1'b0;
    endtask

    always @(div_at) begin
        if (div_at[14:0] != 0)  fork pulse(div_at[14:0]);  join_none
        if (div_at[30:16] != 0) fork pulse(div_at[30:16]); join_none
        if (div_at[46:32] != 0) fork pulse(div_at[46:32]); join_none
        if (div_at[62:48] != 0) fork pulse(div_at[62:48]); join_none
    end

endmodule
