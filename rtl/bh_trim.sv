// Four-bit successive-approximation search of the reference trim, most significant bit first.
module bh_trim (
    input  logic       clk,    // tester clock
    input  logic       rst_n,  // asynchronous, asserted low
    input  logic       start,
    input  logic       above,  // vout above the target plus half a step
    output logic [3:0] code,
    output logic       done
);

    logic [3:0] trial;  // one-hot bit under test, zero when idle

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 4'b1000;
            trial <= 4'b0000;
            done  <= 1'b0;
        end else if (start) begin
            code  <= 4'b1000;
            trial <= 4'b1000;
            done  <= 1'b0;
        end else if (trial != 4'b0000) begin
            // A trial bit that leaves vout above the threshold is cleared, so the search
            // ends on the highest code whose output is not above it.
            code  <= (above ? code & ~trial : code) | (trial >> 1);
            trial <= trial >> 1;
            done  <= (trial == 4'b0001);
        end
    end

endmodule
