// Drives seg_decoder through all 64 codes in order and writes one trace line per code.

module seg_decoder_tb;
    reg  [5:0] code = 6'd0;
    wire [7:1] t;
    wire [2:0] l;

    seg_decoder dut (.code(code), .t(t), .l(l));

    // TRACE
    reg [8*256-1:0] trace_file;
    integer trace;
    integer value;

    initial begin
        if (!$value$plusargs("trace=%s", trace_file)) begin
            $display("error: no +trace=FILE given");
            $finish;
        end
        trace = $fopen(trace_file, "w");
        if (trace == 0) begin
            $display("error: cannot write %0s", trace_file);
            $finish;
        end

        $fdisplay(trace, "code t1 t2 t3 t4 t5 t6 t7 l0 l1 l2");
        for (value = 0; value < 64; value = value + 1) begin
            code = value;
            #1;
            $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                code, t[1], t[2], t[3], t[4], t[5], t[6], t[7], l[0], l[1], l[2]);
        end
        $fclose(trace);
        $finish;
    end
endmodule
