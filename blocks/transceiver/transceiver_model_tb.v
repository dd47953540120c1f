// transceiver_model_tb -- replays the controller's inputs of a SPICE run through transceiver_model and
// prints every output edge. Stimulus file (+stim=FILE): lines "time_ns txd txen lpreq" (0/1, each
// line a change), written by blocks/transceiver/model.tcl from the run's waveform (each input's
// crossings of VDD/2). Output: "EDGE rdata|ridle time_ns 0|1" per edge, for the model-vs-SPICE check.
`timescale 1ns/1ps
module transceiver_model_tb;
    reg txd, txen, lpreq;
    real t;
    integer fd, n, a, b, c;
    wire rdata, ridle;
    reg [1023:0] path;
    transceiver_model dut (.txd(txd), .txen(txen), .lpreq(lpreq), .rdata(rdata), .ridle(ridle));
    initial begin
        txd = 1'b1; txen = 1'b1; lpreq = 1'b0;
        if (!$value$plusargs("stim=%s", path)) begin $display("ERROR no +stim=FILE"); $finish; end
        fd = $fopen(path, "r");
        if (fd == 0) begin $display("ERROR cannot open stimulus"); $finish; end
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%f %d %d %d\n", t, a, b, c);
            if (n == 4) begin
                if (t > $realtime) #(t - $realtime);
                txd = a; txen = b; lpreq = c;
            end
        end
        $fclose(fd);
        #600 $finish;
    end
    always @(rdata) if ($realtime > 0) $display("EDGE rdata %.3f %0d", $realtime, rdata);
    always @(ridle) if ($realtime > 0) $display("EDGE ridle %.3f %0d", $realtime, ridle);
endmodule
