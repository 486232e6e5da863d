// Stored codes of the three operating points
module sdo_points (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic [1:0] write_point,
    input  logic [2:0] write_band,
    input  logic [9:0] write_fine,
    input  logic [2:0] write_trim,
    input  logic       step_up,
    input  logic       step_down,
    input  logic [1:0] read_point,
    output logic [2:0] band,
    output logic [9:0] fine,
    output logic [2:0] trim,
    output logic       out_of_range
);
    logic [2:0] bands [0:2];
    logic [9:0] fines [0:2];
    logic [2:0] trims [0:2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int p = 0; p < 3; p++) begin
                bands[p] <= 3'd4;
                fines[p] <= 10'd512;
                trims[p] <= 3'd3;
            end
            out_of_range <= 1'b0;
        end else begin
            out_of_range <= 1'b0;
            if (write) begin
                bands[write_point] <= write_band;
                fines[write_point] <= write_fine;
                trims[write_point] <= write_trim;
            end else if (step_up || step_down) begin
                // a code at its end stays there and raises the flag
                for (int p = 0; p < 3; p++) begin
                    if (step_up) begin
                        if (fines[p] == 10'd1023)
                            out_of_range <= 1'b1;
                        else
                            fines[p] <= fines[p] + 10'd1;
                    end else begin
                        if (fines[p] == 10'd0)
                            out_of_range <= 1'b1;
                        else
                            fines[p] <= fines[p] - 10'd1;
                    end
                end
            end
        end
    end

    always_comb begin
        band = bands[2];
        fine = fines[2];
        trim = trims[2];
        if (read_point == 2'd0) begin
            band = bands[0];
            fine = fines[0];
            trim = trims[0];
        end else if (read_point == 2'd1) begin
            band = bands[1];
            fine = fines[1];
            trim = trims[1];
        end
    end
endmodule
