// Tester around the trim search: a comparator at the target plus half a step, on the static model.
`timescale 1ns/1ps
module trim_search #(
    parameter TABLE = "trim_table.txt",
    parameter real TARGET = 1.2,     // volts
    parameter real STEP = 0.0125     // nominal trim step, fraction of the target
);

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       above;
    logic [3:0] code;
    logic       done;
    real        vout;

    bh_vout_code #(.TABLE(TABLE)) plant (.code(code), .vout(vout));
    bh_trim search (.clk(clk), .rst_n(rst_n), .start(start), .above(above), .code(code), .done(done));

    // TESTER COMPARATOR
    always @(*) above = vout > TARGET * (1.0 + STEP / 2.0);

    // One microsecond a bit leaves the output time to settle on silicon.
    always #500 clk = ~clk;

    // SEQUENCE
    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (8) begin
            if (!done) @(negedge clk);
        end
        if (!done) begin
            $display("error: the trim search did not finish in 8 cycles");
            $fatal(1);
        end
        $display("trim_code = %0d", code);
        $display("trim_vout_v = %.6f", vout);
        $finish;
    end

endmodule
