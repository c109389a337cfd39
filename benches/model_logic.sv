`timescale 1ps/1fs

// Behavioural converter: the ramp that C1 would reach over each window, less tau and clipped at
// the ramp's limit, is shared into the phase's hold tau1 after the edge that ends the window. A Y
// phase that sees no DIV edge for 24 REF cycles ends as if one had come, with C1 clipped high.
//
// The pulse widths come back from delay elements in the deck (act delayed by tau1 and by tau),
// because delays inside Icarus run ahead of ngspice when it rejects a time step. act toggles once
// a conversion, since a delay element swallows a pulse shorter than its delay and the next
// conversion may start within tau of the last.
module model_converter #(
    parameter real SLOPE = 2.0e6,
    parameter real TAU = 600e-12,
    parameter real SHARE = 0.545,
    parameter real LIMIT = 0.7,
    parameter real HOLD = 0.4,
    parameter real HOLD_Y = HOLD,
    parameter real FULL = 1.0,
    parameter bit START_Y = 1'b0
) (
    input  logic        ref_clk,
    input  logic        div,
    input  logic        en,
    input  logic        shared,
    input  logic        emptied,
    input  logic [4:0]  trim,
    input  logic        step,
    input  logic        step_y,
    output logic        phy,
    output logic        act,
    output logic [15:0] vx_code,
    output logic [15:0] vy_code
);

    real vx, vy, started, ramp;
    integer count, waited;
    logic busy, updated;

    function automatic logic [15:0] code(input real volts);
        real scaled;
        scaled = volts / FULL * 65535.0;
        if (scaled <= 0.0)
            code = 16'd0;
        else if (scaled >= 65535.0)
            code = 16'hffff;
        else
            code = 16'($rtoi(scaled + 0.5));
    endfunction

    initial begin
        phy = 1'b0;
        act = 1'b0;
        busy = 1'b0;
        updated = 1'b0;
        count = 0;
        waited = 0;
        vx = HOLD;
        vy = HOLD_Y;
        started = 0.0;
        ramp = 0.0;
    end

    // codes set at time zero do not reach the deck, so they leave when the core is enabled
    always @(posedge en) begin
        phy = START_Y;
        vx_code = code(vx);
        vy_code = code(vy);
    end

    always @(negedge en) begin
        phy = 1'b0;
        count = 0;
        waited = 0;
    end

    task automatic convert;
        real now, units;
        now = $realtime * 1e-12;
        units = trim + ((step && (phy == step_y)) ? 1.0 : 0.0);
        ramp = SLOPE * units * (now - started);
        if (ramp > LIMIT) ramp = LIMIT;
        if (ramp < 0.0) ramp = 0.0;
        started = now + TAU;
        busy = 1'b1;
        updated = 1'b0;
        act = !act;
    endtask

    always @(posedge ref_clk)
        if (en && !busy) begin
            if (!phy)
                convert();
            else if (waited == 23) begin
                waited = 0;
                convert();
            end else
                waited = waited + 1;
        end

    always @(posedge div)
        if (en && phy && !busy) begin
            waited = 0;
            convert();
        end

    always @(shared)
        if (busy && !updated) begin
            updated = 1'b1;
            if (count != 0 && phy) begin
                vy = vy + SHARE * (ramp - vy);
                vy_code = code(vy);
            end else if (count != 0) begin
                vx = vx + SHARE * (ramp - vx);
                vx_code = code(vx);
            end
        end

    always @(emptied)
        if (busy) begin
            if (count == 8) begin
                count = 0;
                waited = 0;
                phy = !phy;
            end else
                count = count + 1;
            busy = 1'b0;
        end

endmodule

// fll_ctrl with the converter, in one Icarus run because ngspice loads one vvp
module model_logic #(
    parameter real SLOPE = 2.0e6,
    parameter real TAU = 600e-12,
    parameter real SHARE = 0.545,
    parameter real LIMIT = 0.7,
    parameter real HOLD = 0.4,
    parameter real FULL = 1.0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [4:0]  m,
    input  logic        en,
    input  logic        div,
    input  logic        vc_high,
    input  logic        vc_low,
    input  logic        shared,
    input  logic        emptied,
    output logic [2:0]  band,
    output logic [4:0]  trim,
    output logic        step,
    output logic        step_y,
    output logic [3:0]  p,
    output logic        s,
    output logic        pre,
    output logic        en_core,
    output logic        lock,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        phy,
    output logic        act,
    output logic [15:0] vx_code,
    output logic [15:0] vy_code
);

    fll_ctrl control (
        .clk(ref_clk), .rst_n, .m, .en, .div, .vc_high, .vc_low, .band, .trim, .step, .step_y,
        .p, .s, .pre, .en_core, .lock, .cal_done, .cal_fail
    );

    model_converter #(
        .SLOPE(SLOPE), .TAU(TAU), .SHARE(SHARE), .LIMIT(LIMIT), .HOLD(HOLD), .FULL(FULL)
    ) converter (
        .ref_clk, .div, .en(en_core), .shared, .emptied, .trim, .step, .step_y, .phy, .act,
        .vx_code, .vy_code
    );

endmodule

// the converter alone with fll_ctrl's codes held, for a run that starts inside a phase
module model_hold #(
    parameter real SLOPE = 2.0e6,
    parameter real TAU = 600e-12,
    parameter real SHARE = 0.545,
    parameter real LIMIT = 0.7,
    parameter real HOLD = 0.4,
    parameter real HOLD_Y = 0.4,
    parameter real FULL = 1.0,
    parameter integer TRIM = 16,
    parameter bit START_Y = 1'b1
) (
    input  logic        ref_clk,
    input  logic        en,
    input  logic        div,
    input  logic        shared,
    input  logic        emptied,
    output logic        phy,
    output logic        act,
    output logic [15:0] vx_code,
    output logic [15:0] vy_code
);

    model_converter #(
        .SLOPE(SLOPE), .TAU(TAU), .SHARE(SHARE), .LIMIT(LIMIT), .HOLD(HOLD), .HOLD_Y(HOLD_Y),
        .FULL(FULL), .START_Y(START_Y)
    ) converter (
        .ref_clk, .div, .en, .shared, .emptied, .trim(5'(TRIM)), .step(1'b0), .step_y(1'b0), .phy,
        .act, .vx_code, .vy_code
    );

endmodule
