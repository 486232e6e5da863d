// Start-up calibration of the three operating points, then run. For each
// point vc is preset to the middle tap, the band is found by binary steps on
// 64-cycle feedback counts against 64 (the nearest band is kept), and the gain
// is measured from 512-cycle counts at tap_lo and tap_hi to set the pump trim.
// The loop is then closed and fine is stepped until the middle comparator
// changes state, and the codes are stored.
module sdo_sequencer #(
    parameter TRIM_TABLE             = "rtl/trim_table.mem",
    parameter int PRESET_CYCLES      = 560,
    parameter int SETTLE_CYCLES      = 8,
    parameter int ACQUIRE_CYCLES     = 512,
    parameter int CENTRE_STEP_CYCLES = 16,
    parameter int BAND_LIMIT         = 17
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  edges,
    input  logic [4:0]  win,
    output logic [1:0]  point,
    output logic [2:0]  band,
    output logic [9:0]  fine,
    output logic [2:0]  trim,
    output logic [2:0]  want_tap,
    output logic        run,
    output logic        store,
    output logic        cal_fail
);
    localparam logic [2:0] TAP_NONE = 3'b000;
    localparam logic [2:0] TAP_LO   = 3'b001;
    localparam logic [2:0] TAP_MID  = 3'b010;
    localparam logic [2:0] TAP_HI   = 3'b100;
    localparam logic [9:0] MID_CODE = 10'd512;
    localparam logic [2:0] START_BAND = 3'd4;
    localparam logic [2:0] START_TRIM = 3'd3;

    typedef enum logic [3:0] {
        PRESET_MID,
        SEARCH_SETTLE,
        SEARCH_COUNT,
        CHECK,
        GAIN_LO,
        GAIN_LO_COUNT,
        GAIN_HI,
        GAIN_HI_COUNT,
        RELEASE,
        CENTRE,
        STORE,
        RUN
    } state_t;

    state_t      state;
    logic [9:0]  timer;
    logic [1:0]  bit_index;
    logic [2:0]  sar;
    logic        last_pass;
    logic [2:0]  best_band;
    logic [10:0] best_error;
    logic [10:0] count_lo;
    logic        above_mid;

    // measurement
    logic        count_start;
    logic        count_long;
    logic        count_done;
    logic [10:0] count;

    sdo_count_window u_window (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (count_start),
        .long_window (count_long),
        .edges       (edges),
        .done        (count_done),
        .count       (count)
    );

    // band search arithmetic
    logic [10:0] error;
    logic        slow;
    logic [2:0]  sar_next;

    assign error    = (count >= 11'd64) ? count - 11'd64 : 11'd64 - count;
    assign slow     = (count <= 11'd64);
    assign sar_next = slow ? band : sar;

    // gain to trim
    logic [10:0] delta;
    logic [2:0]  trim_code;

    assign delta = (count >= count_lo) ? count - count_lo : '0;

    sdo_trim_lookup #(.TRIM_TABLE(TRIM_TABLE)) u_trim (
        .delta (delta),
        .code  (trim_code)
    );

    always_comb begin
        case (state)
            PRESET_MID, SEARCH_SETTLE, SEARCH_COUNT, CHECK: want_tap = TAP_MID;
            GAIN_LO, GAIN_LO_COUNT:                         want_tap = TAP_LO;
            GAIN_HI, GAIN_HI_COUNT:                         want_tap = TAP_HI;
            default:                                        want_tap = TAP_NONE;
        endcase
    end

    assign run   = (state == RUN);
    assign store = (state == STORE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= PRESET_MID;
            timer       <= 10'(PRESET_CYCLES);
            point       <= 2'd0;
            band        <= START_BAND;
            fine        <= MID_CODE;
            trim        <= START_TRIM;
            bit_index   <= 2'd2;
            sar         <= 3'd0;
            last_pass   <= 1'b0;
            best_band   <= START_BAND;
            best_error  <= '1;
            count_lo    <= '0;
            above_mid   <= 1'b0;
            count_start <= 1'b0;
            count_long  <= 1'b0;
            cal_fail    <= 1'b0;
        end else begin
            count_start <= 1'b0;

            case (state)
                PRESET_MID: begin
                    if (timer == '0) begin
                        bit_index  <= 2'd2;
                        sar        <= 3'd0;
                        last_pass  <= 1'b0;
                        best_error <= '1;
                        band       <= 3'b100;
                        timer      <= 10'(SETTLE_CYCLES);
                        state      <= SEARCH_SETTLE;
                    end else
                        timer <= timer - 10'd1;
                end

                SEARCH_SETTLE: begin
                    if (timer == '0) begin
                        count_start <= 1'b1;
                        count_long  <= 1'b0;
                        state       <= SEARCH_COUNT;
                    end else
                        timer <= timer - 10'd1;
                end

                // keep the band nearest the target, step towards it
                SEARCH_COUNT: begin
                    if (count_done) begin
                        if (error < best_error) begin
                            best_error <= error;
                            best_band  <= band;
                        end
                        sar <= sar_next;
                        if (last_pass || (bit_index == 2'd0 && sar_next != 3'd0)) begin
                            state <= CHECK;
                        end else if (bit_index == 2'd0) begin
                            // band 0 is the only one the steps never counted
                            last_pass <= 1'b1;
                            band      <= 3'd0;
                            timer     <= 10'(SETTLE_CYCLES);
                            state     <= SEARCH_SETTLE;
                        end else begin
                            bit_index <= bit_index - 2'd1;
                            band      <= sar_next | (3'd1 << (bit_index - 2'd1));
                            timer     <= 10'(SETTLE_CYCLES);
                            state     <= SEARCH_SETTLE;
                        end
                    end
                end

                CHECK: begin
                    band <= best_band;
                    if (best_error > 11'(BAND_LIMIT)) begin
                        cal_fail <= 1'b1;
                        fine     <= MID_CODE;
                        trim     <= START_TRIM;
                        state    <= STORE;
                    end else begin
                        timer <= 10'(PRESET_CYCLES);
                        state <= GAIN_LO;
                    end
                end

                GAIN_LO: begin
                    if (timer == '0) begin
                        count_start <= 1'b1;
                        count_long  <= 1'b1;
                        state       <= GAIN_LO_COUNT;
                    end else
                        timer <= timer - 10'd1;
                end

                GAIN_LO_COUNT: begin
                    if (count_done) begin
                        count_lo <= count;
                        timer    <= 10'(PRESET_CYCLES);
                        state    <= GAIN_HI;
                    end
                end

                GAIN_HI: begin
                    if (timer == '0) begin
                        count_start <= 1'b1;
                        count_long  <= 1'b1;
                        state       <= GAIN_HI_COUNT;
                    end else
                        timer <= timer - 10'd1;
                end

                GAIN_HI_COUNT: begin
                    if (count_done) begin
                        trim  <= trim_code;
                        timer <= 10'(ACQUIRE_CYCLES);
                        state <= RELEASE;
                    end
                end

                RELEASE: begin
                    if (timer == '0) begin
                        above_mid <= win[2];
                        timer     <= 10'(CENTRE_STEP_CYCLES);
                        state     <= CENTRE;
                    end else
                        timer <= timer - 10'd1;
                end

                // vc above the middle tap asks for a higher fine code
                CENTRE: begin
                    if (win[2] != above_mid) begin
                        state <= STORE;
                    end else if (timer == '0) begin
                        if (above_mid ? (fine == 10'd1023) : (fine == 10'd0)) begin
                            cal_fail <= 1'b1;
                            state    <= STORE;
                        end else begin
                            fine  <= above_mid ? fine + 10'd1 : fine - 10'd1;
                            timer <= 10'(CENTRE_STEP_CYCLES);
                        end
                    end else
                        timer <= timer - 10'd1;
                end

                STORE: begin
                    if (point == 2'd2) begin
                        state <= RUN;
                    end else begin
                        point <= point + 2'd1;
                        band  <= START_BAND;
                        fine  <= MID_CODE;
                        trim  <= START_TRIM;
                        timer <= 10'(PRESET_CYCLES);
                        state <= PRESET_MID;
                    end
                end

                default: ;
            endcase
        end
    end
endmodule
