`timescale 1ps/1ps

// Vector player for tacet_cosim: one line per half cycle of CLK with RST_N, CMP, PERIOD and
// the expected outputs, as written by tacet.control.write_vectors.
module tacet_ctrl_tb;

    localparam int HALF_PERIOD = 15625;
    localparam int WIDTH = 45;

    logic             clk = 1'b0, rst_n = 1'b0, cmp = 1'bx;
    logic [WIDTH-1:0] outs, expected;
    logic             rst_next, cmp_next;
    logic [9:0]       period = 'x, period_next;
    string            path;
    int               file, fields, steps = 0, failures = 0, unknown = 0;

    tacet_cosim dut (.ins({clk, rst_n, cmp, period}), .controls(outs[44:31]), .results(outs[30:0]));

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        #(HALF_PERIOD);

        while (!$feof(file)) begin
            fields = $fscanf(file, "%b %b %h %h\n", rst_next, cmp_next, period_next, expected);
            if (fields != 4)
                $fatal(1, "%s: line %0d cannot be read", path, steps + 1);

            // even lines start with the rising edge; inputs move away from the edge
            clk = (steps % 2) == 0;
            #1000 rst_n = rst_next;
            period = period_next;
            #1000 cmp = cmp_next;
            #(HALF_PERIOD / 2 - 2000);

            if ($isunknown(outs)) begin
                unknown++;
                $display("step %0d: unknown output %b", steps, outs);
            end else if (outs !== expected) begin
                failures++;
                if (failures <= 10)
                    $display("step %0d: outputs %h, expected %h", steps, outs, expected);
            end
            #(HALF_PERIOD - HALF_PERIOD / 2);
            steps++;
        end

        $display("steps = %0d", steps);
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures + unknown);
        $finish;
    end

endmodule
