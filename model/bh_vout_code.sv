// Static model of the regulated output against the trim code, from a table of transistor runs.
`timescale 1ns/1ps
module bh_vout_code #(
    parameter TABLE = "trim_table.txt"  // 16 lines of code and vout in volts
) (
    input  logic [3:0] code,
    output real        vout
);

    real vout_at [0:15];

    // TABLE
    initial begin
        int file, index, count;
        real value;
        file = $fopen(TABLE, "r");
        if (file == 0) begin
            $display("error: cannot open trim table %s", TABLE);
            $fatal(1);
        end
        for (int line = 0; line < 16; line++) begin
            count = $fscanf(file, "%d %f\n", index, value);
            if (count != 2 || index != line) begin
                $display("error: trim table %s line %0d does not read 'code vout'", TABLE, line + 1);
                $fatal(1);
            end
            vout_at[line] = value;
        end
        $fclose(file);
    end

    always @(*) vout = vout_at[code];

endmodule
