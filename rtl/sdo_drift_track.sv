// Drift tracking in lock. Once vc has stayed outside the inner window for
// OUT_CYCLES cycles, the fine code is stepped by one towards the middle tap at
// most once every STEP_CYCLES cycles, until the middle comparator changes
// state. vc above the middle tap asks for a higher fine code.
module sdo_drift_track #(
    parameter int OUT_CYCLES  = 16,
    parameter int STEP_CYCLES = 100
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [4:0] win,
    output logic       step_up,
    output logic       step_down
);
    localparam int OUT_BITS  = $clog2(OUT_CYCLES + 1);
    localparam int STEP_BITS = $clog2(STEP_CYCLES);

    logic                 inner_now;
    logic [OUT_BITS-1:0]  outside;
    logic                 tracking;
    logic                 above_mid;
    logic [STEP_BITS-1:0] spacing;

    assign inner_now = win[1] & ~win[3];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            outside   <= '0;
            tracking  <= 1'b0;
            above_mid <= 1'b0;
            spacing   <= '0;
            step_up   <= 1'b0;
            step_down <= 1'b0;
        end else begin
            step_up   <= 1'b0;
            step_down <= 1'b0;

            // the spacing counter runs on between episodes
            if (spacing != '0)
                spacing <= spacing - 1'b1;

            if (!enable) begin
                outside  <= '0;
                tracking <= 1'b0;
            end else begin
                if (inner_now)
                    outside <= '0;
                else if (outside != OUT_BITS'(OUT_CYCLES))
                    outside <= outside + 1'b1;

                if (!tracking) begin
                    if (outside == OUT_BITS'(OUT_CYCLES)) begin
                        tracking  <= 1'b1;
                        above_mid <= win[2];
                    end
                end else if (win[2] != above_mid) begin
                    tracking <= 1'b0;
                end else if (spacing == '0) begin
                    step_up   <= above_mid;
                    step_down <= ~above_mid;
                    spacing   <= STEP_BITS'(STEP_CYCLES - 1);
                end
            end
        end
    end
endmodule
