* transceiver -- one bus node of soslice (issue 24): the transmitter, the regulator with its bandgap,
* and the receiver slice (which holds the bias block inside: blocks/slice/slice.spice, Xbias), one cell.
* Paper 001 Tables 2 and 3 (the controller's TxD, TxEN, the Idle_LP request; Rdata, Ridle).
*
* Composition (our own cells only; the sub-netlists come from the blocks' own files, the flow gives
* them to the benches through 'uses tx regulator bandgap slice' at the same level / RC style):
*   Xbg   bandgap     vbg (1.22 V) into the regulator
*   Xreg  regulator   vout = vref (2 V), its Kelvin sense vsns tied to vref here (the load is the Tx's
*                     two idle switches' sources, drawn next to the regulator's output)
*   Xtx   tx          the H-bridge transmitter: Idle at vref, Data_1/Data_0, Idle_LP pull-downs
*   Xrx   slice       the receiver slice (its bias block, three comparators, idle filter) on BP/BM
*
* Pins:
*   vdd    3.3 V supply (2.97..3.63 V): every block's supply (Data: up to ~45 mA into the bus load)
*   vss    ground and substrate
*   txd    3.3 V logic input: the bit to send
*   txen   3.3 V logic input, active low: 0 = send (Data), 1 = Idle
*   lpreq  3.3 V logic input, active high: the Idle_LP request (overrides txen and txd)
*   rdata  received data (1 = Data_1 or Idle), full swing
*   ridle  idle flag (1 = Idle / Idle_LP), full swing
*   bp bm  the bus lines
* Hand analysis: blocks/transceiver/hand-sizing.md.
.subckt transceiver vdd vss txd txen lpreq rdata ridle bp bm
Xbg  vdd vss vbg bandgap
Xreg vdd vss vbg vref vref regulator
Xtx  vdd vss txd txen lpreq vref bp bm tx
Xrx  bp bm rdata ridle vdd vss slice
.ends transceiver
