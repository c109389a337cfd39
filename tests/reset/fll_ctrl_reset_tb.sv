`timescale 1ps / 1ps

module fll_ctrl_reset_tb;

    localparam int TRIALS = 24;
    localparam int AFTER = 16;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       en, div, vc_high, vc_low;
    logic [4:0] m;

    logic [2:0] band;
    logic [4:0] trim;
    logic [3:0] p;
    logic       step, step_y, s, pre, en_core, lock, cal_done, cal_fail;
    logic [24:0] outputs;

    int unknowns = 0;
    int checks = 0;
    int seed = 7;

    always #2000 clk = ~clk;

    fll_ctrl dut (
        .clk(clk), .rst_n(rst_n), .m(m), .en(en), .div(div), .vc_high(vc_high), .vc_low(vc_low),
        .band(band), .trim(trim), .step(step), .step_y(step_y), .p(p), .s(s), .pre(pre),
        .en_core(en_core), .lock(lock), .cal_done(cal_done), .cal_fail(cal_fail)
    );

    assign outputs = {band, trim, step, step_y, p, s, pre, en_core, lock, cal_done, cal_fail};

    task automatic count_unknowns(input string when);
        int found = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
        if (found != 0) $display("unknown outputs %b %s at %0t", outputs, when, $time);
        unknowns += found;
        checks++;
    endtask

    task automatic unknown_inputs();
        en = 1'bx;
        m = 5'bx;
        vc_high = 1'bx;
        vc_low = 1'bx;
    endtask

    task automatic random_inputs();
        en = $urandom(seed) % 4 != 0;
        m = $urandom(seed) % 32;
        vc_high = $urandom(seed) % 2;
        vc_low = $urandom(seed) % 2;
    endtask

    // div toggles at random times, at random or unknown levels, whatever the state of reset
    initial begin
        div = 1'bx;
        forever begin
            #(300 + $urandom(seed) % 3000);
            case ($urandom(seed) % 3)
                0: div = 1'bx;
                1: div = 1'b1;
                default: div = 1'b0;
            endcase
        end
    end

    initial begin
        // low from time zero, as at power-on: known once the clock has run
        unknown_inputs();
        repeat (3) @(posedge clk);
        #500;
        count_unknowns("after power-on reset");
        random_inputs();
        #1000;
        rst_n = 1'b1;
        repeat (AFTER) @(posedge clk);
        for (int trial = 0; trial < TRIALS; trial++) begin
            // assert between edges, unknown or random inputs while held
            #(100 + $urandom(seed) % 3800);
            rst_n = 1'b0;
            if (trial % 2 == 0) unknown_inputs();
            else                random_inputs();
            #1;
            count_unknowns("as reset is asserted");
            repeat (3) @(posedge clk);
            #500;
            count_unknowns("during reset");

            // release with known random inputs
            random_inputs();
            #(100 + $urandom(seed) % 3000);
            rst_n = 1'b1;
            for (int cycle = 0; cycle < AFTER; cycle++) begin
                @(posedge clk);
                #500;
                count_unknowns("after release");
            end
            repeat ($urandom(seed) % 400) begin
                @(posedge clk);
                if ($urandom(seed) % 64 == 0) random_inputs();
            end
        end
        $display("reset checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset test done");
        $finish;
    end

endmodule
