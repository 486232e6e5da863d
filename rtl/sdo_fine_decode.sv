// Ten-bit fine code to seven binary bits and seven thermometer segments
module sdo_fine_decode (
    input  logic [9:0] code,
    output logic [6:0] fine,
    output logic [7:1] seg
);
    assign fine = code[6:0];

    always_comb begin
        for (int k = 1; k <= 7; k++)
            seg[k] = (code[9:7] >= 3'(k));
    end
endmodule
