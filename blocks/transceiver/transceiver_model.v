// transceiver_model -- behavioural model of one soslice bus node (blocks/transceiver/transceiver.spice):
// the transmitter, the bus and the node's own receiver slice, seen from the controller (paper 001
// Tables 2 and 3): TxD, TxEN (active low) and the Idle_LP request in, Rdata and Ridle out.
//   lpreq = 1                     Idle_LP on the bus         Rdata = 1, Ridle = 1
//   lpreq = 0, txen = 1           Idle                       Rdata = 1, Ridle = 1
//   lpreq = 0, txen = 0, txd = 1  Data_1                     Rdata = 1, Ridle = 0
//   lpreq = 0, txen = 0, txd = 0  Data_0                     Rdata = 0, Ridle = 0
// The numbers come from the flow's measurements: blocks/transceiver/transceiver_params.vh is written by
// `tclsh blocks/transceiver/model.tcl params LEVEL` from the transceiver's results at tt/27 C/3.3 V.
//
// What is modelled:
//   c0    the receiver's data comparator: after TPD_RISE (TPD_FALL) ns from a TxD edge while sending
//         (the Tx's delay to the bus and the slice's from the bus, per edge), it follows the bus (a bus
//         state shorter than the delay is not passed); when
//         the bus goes to Idle or Idle_LP (|uBus| ~ 0) it keeps its last value (the comparator's
//         hysteresis), as the slice does
//   s     the slice's activity integrator, normalised 0 (idle) .. 1 (active): rises at 1/T_ACT while
//         the bus carries Data (TxEN low, no Idle_LP request), falls at 1/T_IDLE otherwise; Ridle = 0
//         at s = 1 and 1 at s = 0 (the Schmitt trigger). T_ACT is TxEN -> Ridle low (the start of a
//         frame), T_IDLE TxEN -> Ridle high (the frame's end: the Data_0 hold), both measured
//   Rdata = c0 | Ridle: a frame's first T_ACT is swallowed (Rdata reads Idle, 1), and a last Data_0
//         bit is held until Ridle rises
`timescale 1ns/1ps
module transceiver_model (txd, txen, lpreq, rdata, ridle);
    input txd;
    input txen;
    input lpreq;
    output reg rdata;
    output reg ridle;

`include "transceiver_params.vh"

    parameter real STEP = 0.1;   // ns, integrator time step

    reg c0;
    real s;
    wire send = !txen && !lpreq;
    wire bus1 = send && txd;
    wire bus0 = send && !txd;

    initial begin
        c0 = 1'b1; s = 0.0; ridle = 1'b1; rdata = 1'b1;
    end

    // a bus state reaches the comparator only if it lasts the delay (the Tx's decoder and bridge do
    // not pass a glitch of TxD against TxEN, e.g. both changing together at a frame's start and end)
    always @(posedge bus1) begin #(TPD_RISE); if (bus1) c0 = 1'b1; end
    always @(posedge bus0) begin #(TPD_FALL); if (bus0) c0 = 1'b0; end

    always #(STEP) begin
        if (send) s = s + STEP / T_ACT; else s = s - STEP / T_IDLE;
        if (s > 1.0) s = 1.0;
        if (s < 0.0) s = 0.0;
        if (s >= 1.0) ridle = 1'b0;
        else if (s <= 0.0) ridle = 1'b1;
    end

    always @(c0 or ridle) rdata = c0 | ridle;
endmodule
