// Counts feedback edges for the reference-clock logic. A Gray-coded counter
// runs on fb itself, and its value is taken on the falling ref_clk edge, half a
// period away from the aligned rising edges of ref_clk and fb, through two
// flops. The difference of successive samples gives the fb edges of each
// reference cycle, delayed by a fixed two cycles.
module sdo_fb_counter (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       fb,
    input  logic       fb_rst_n,
    output logic [2:0] edges
);
    logic [3:0] count_fb;
    logic [3:0] gray_fb;
    logic [3:0] count_next;

    // fb domain
    assign count_next = count_fb + 4'd1;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            count_fb <= '0;
            gray_fb  <= '0;
        end else begin
            count_fb <= count_next;
            gray_fb  <= count_next ^ (count_next >> 1);
        end
    end

    // crossing on the falling reference edge
    logic [3:0] gray_meta;
    logic [3:0] gray_sync;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray_fb;
            gray_sync <= gray_meta;
        end
    end

    // Gray to binary, edges per cycle
    logic [3:0] binary_now;
    logic [3:0] binary_last;
    logic [3:0] difference;

    assign binary_now = {gray_sync[3], ^gray_sync[3:2], ^gray_sync[3:1], ^gray_sync[3:0]};

    assign difference = binary_now - binary_last;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            binary_last <= '0;
            edges       <= '0;
        end else begin
            binary_last <= binary_now;
            edges       <= difference[2:0];
        end
    end
endmodule
