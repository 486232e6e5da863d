// Feedback count over 64 or 512 reference cycles
module sdo_count_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        long_window,
    input  logic [2:0]  edges,
    output logic        done,
    output logic [10:0] count
);
    logic [9:0]  remaining;
    logic [10:0] total;
    logic        busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            total     <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            count     <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remaining <= long_window ? 10'd511 : 10'd63;
                total     <= '0;
                busy      <= 1'b1;
            end else if (busy) begin
                total     <= total + 11'(edges);
                remaining <= remaining - 10'd1;
                if (remaining == '0) begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    count <= total + 11'(edges);
                end
            end
        end
    end
endmodule
