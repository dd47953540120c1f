// slice_model_tb -- replays a bus waveform through slice_model and prints every output edge.
// Stimulus file (+stim=FILE): lines "time_ns bp_V bm_V", written by flow/lib/model.tcl from a SPICE
// PRBS run. Output: "EDGE rdata|ridle time_ns 0|1" per edge, for the model-vs-SPICE check.
`timescale 1ns/1ps
module slice_model_tb;
    real bp, bm, t, pn, mn;
    wire rdata, ridle;
    integer fd, n;
    reg [1023:0] path;
    slice_model dut (.bp(bp), .bm(bm), .rdata(rdata), .ridle(ridle));
    initial begin
        bp = 2.0; bm = 2.0;
        if (!$value$plusargs("stim=%s", path)) begin $display("ERROR no +stim=FILE"); $finish; end
        fd = $fopen(path, "r");
        if (fd == 0) begin $display("ERROR cannot open stimulus"); $finish; end
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%f %f %f\n", t, pn, mn);
            if (n == 3) begin
                if (t > $realtime) #(t - $realtime);
                bp = pn; bm = mn;
            end
        end
        $fclose(fd);
        #1 $finish;
    end
    always @(rdata) if ($realtime > 0) $display("EDGE rdata %.3f %0d", $realtime, rdata);
    always @(ridle) if ($realtime > 0) $display("EDGE ridle %.3f %0d", $realtime, ridle);
endmodule
