// Pump trim from the gain count. The table holds, for trim codes 0 to 7, the
// smallest delta (count at tap_hi less count at tap_lo over 512 cycles) that
// selects the code; entries fall with the code and the last is zero. The code
// is the first entry that delta reaches, so a steeper oscillator gets a
// smaller pump current.
module sdo_trim_lookup #(
    parameter TRIM_TABLE = "rtl/trim_table.mem"
) (
    input  logic [10:0] delta,
    output logic [2:0]  code
);
    logic [11:0] threshold [0:7];

    initial $readmemh(TRIM_TABLE, threshold);

    always_comb begin
        code = 3'd7;
        for (int k = 6; k >= 0; k--)
            if ({1'b0, delta} >= threshold[k])
                code = 3'(k);
    end
endmodule
