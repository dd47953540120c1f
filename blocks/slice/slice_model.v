// slice_model -- behavioural model of the soslice receiver slice (blocks/slice/slice.spice).
//
// BP/BM are real-valued inputs (volts); Rdata and Ridle are digital outputs, as paper 001 Table 3:
//   Idle_LP, Idle: Rdata = 1, Ridle = 1;  Data_0: Rdata = 0, Ridle = 0;  Data_1: Rdata = 1, Ridle = 0.
// The numbers (delays, window edges, hysteresis, reaction times) come from the flow's measurements:
// blocks/slice/slice_params.vh is written by `tclsh flow/soslice.tcl model slice` from the extracted
// results at tt/27 C/3.3 V, and this model includes it. Override any parameter per instance.
//
// What is modelled, stage by stage (names as in slice.spice):
//   c0   data comparator: uBus = BP - BM against 0 with hysteresis HYST (trip at +HYST/2 rising,
//        -HYST/2 falling), output edge after TPD_RISE / TPD_FALL (transport delay, ns)
//   c1   upper window edge: high when uBus > UDATA1, low again when uBus < IWIN
//   c2   lower window edge: low when uBus < UDATA0, high again when uBus > -IWIN
//   lp   low-power idle: both lines below VLP -> idle whatever the comparators say
//   act  = (c1 | !c2) & !lp, stretched by T_HOLD ns (the filter's first stage)
//   s    the MOS-capacitor integrator, normalised 0 (idle) .. 1 (active): rises at 1/T_ACT while
//        act is stretched high, falls at 1/T_IDLE otherwise; the Schmitt trigger gives Ridle = 0
//        at s = 1 and Ridle = 1 at s = 0. So a full activity gives Ridle low after T_ACT and a full
//        idle gives Ridle high after T_IDLE (the two reaction-time rows of the table).
//   Rdata = c0 | Ridle
`timescale 1ns/1ps
module slice_model (bp, bm, rdata, ridle);
    input real bp;
    input real bm;
    output reg rdata;
    output reg ridle;

`include "slice_params.vh"

    parameter real STEP = 0.1;   // ns, integrator time step

    real ubus;
    reg c0_now, c0, c1, c2, lp, act, act1;
    real t_act_fell, s;

    initial begin
        c0_now = 1'b1; c0 = 1'b1; c1 = 1'b0; c2 = 1'b1; lp = 1'b0;
        act = 1'b0; act1 = 1'b0; t_act_fell = -1.0e9; s = 0.0;
        ridle = 1'b1; rdata = 1'b1;
    end

    // comparators (instantaneous decision, delay on the data output only: the window comparators'
    // delay is small against the reaction times)
    always @(bp or bm) begin
        ubus = bp - bm;
        if (!c0_now && ubus > HYST / 2.0) c0_now = 1'b1;
        else if (c0_now && ubus < -HYST / 2.0) c0_now = 1'b0;
        if (!c1 && ubus > UDATA1) c1 = 1'b1;
        else if (c1 && ubus < IWIN) c1 = 1'b0;
        if (c2 && ubus < UDATA0) c2 = 1'b0;
        else if (!c2 && ubus > -IWIN) c2 = 1'b1;
        lp = (bp < VLP) && (bm < VLP);
    end

    always @(posedge c0_now) c0 <= #(TPD_RISE) 1'b1;
    always @(negedge c0_now) c0 <= #(TPD_FALL) 1'b0;

    // glitch filter and Schmitt trigger
    always #(STEP) begin
        act = (c1 || !c2) && !lp;
        if (act) t_act_fell = $realtime;
        act1 = act || ($realtime - t_act_fell < T_HOLD);
        if (act1) s = s + STEP / T_ACT; else s = s - STEP / T_IDLE;
        if (s > 1.0) s = 1.0;
        if (s < 0.0) s = 0.0;
        if (s >= 1.0) ridle = 1'b0;
        else if (s <= 0.0) ridle = 1'b1;
    end

    always @(c0 or ridle) rdata = c0 | ridle;
endmodule
