// Drives dem_encoder from a code file and writes one trace line per cycle.

module dem_encoder_tb;
    reg        clock = 1'b0;
    reg        reset = 1'b1;
    reg  [3:0] x = 4'd0;
    wire [8:1] c;

    dem_encoder dut (.clock(clock), .reset(reset), .x(x), .c(c));

    // READ AND TRACE
    reg [8*256-1:0] codes_file;
    reg [8*256-1:0] trace_file;
    reg [8*256-1:0] line;
    reg [8*256-1:0] rest;
    reg [7:0] first;
    integer codes;
    integer trace;
    integer code;
    integer fields;
    integer cycle;
    integer number;

    function integer s_of;
        input odd;
        input negative;
        begin
            s_of = odd ? (negative ? -1 : 1) : 0;
        end
    endfunction

    task fail;
        input [8*256-1:0] message;
        begin
            $display("error: %0s", message);
            $fdisplay(trace, "error: %0s", message);
            $fclose(trace);
            $finish;
        end
    endtask

    always #5 clock = ~clock;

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
        if (!$value$plusargs("codes=%s", codes_file))
            fail("no +codes=FILE given");
        codes = $fopen(codes_file, "r");
        if (codes == 0)
            fail("cannot open the code file");

        repeat (2) @(posedge clock);
        #1 reset = 1'b0;

        $fdisplay(trace, "cycle x c1 c2 c3 c4 c5 c6 c7 c8 s1-8 s1-4 s5-8 s1-2 s3-4 s5-6 s7-8 r1-8 r1-4 r5-8 r1-2 r3-4 r5-6 r7-8");
        cycle = 0;
        number = 0;
        while ($fgets(line, codes) != 0) begin
            number = number + 1;
            first = 8'h00;
            fields = $sscanf(line, "%c", first);
            if (first != "#") begin
                fields = $sscanf(line, "%d%s", code, rest);
                if (fields != 1 || code < 0 || code > 8) begin
                    $display("error: line %0d of %0s is not a code from 0 to 8", number, codes_file);
                    fail("the code file holds a line that is not a code from 0 to 8");
                end
                x = code;
                #1;
                $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                    cycle, x, c[1], c[2], c[3], c[4], c[5], c[6], c[7], c[8],
                    s_of(dut.block18.odd, dut.block18.negative),
                    s_of(dut.block14.odd, dut.block14.negative),
                    s_of(dut.block58.odd, dut.block58.negative),
                    s_of(dut.block12.odd, dut.block12.negative),
                    s_of(dut.block34.odd, dut.block34.negative),
                    s_of(dut.block56.odd, dut.block56.negative),
                    s_of(dut.block78.odd, dut.block78.negative),
                    dut.random[0], dut.random[1], dut.random[2], dut.random[3],
                    dut.random[4], dut.random[5], dut.random[6]);
                @(posedge clock);
                cycle = cycle + 1;
            end
        end
        $fdisplay(trace, "end %0d cycles", cycle);
        $fclose(trace);
        $finish;
    end
endmodule
