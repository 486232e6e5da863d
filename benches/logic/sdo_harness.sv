// Testbench top for sdo_ctrl with feedback edges played from Python
`timescale 1ps/1ps

module sdo_harness #(
    parameter TRIM_TABLE = "rtl/trim_table.mem"
);
    localparam int ENTRIES = 128;
    localparam int PLAN_BITS = 64 + 32 * ENTRIES;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] op_sel = 2'd0;
    logic       fb = 1'b0;
    logic [4:0] win = 5'b00000;

    logic [2:0] band;
    logic [6:0] fine;
    logic [7:1] seg;
    logic       fine_fast;
    logic [1:0] ratio;
    logic [2:0] trim;
    logic       sel_lo;
    logic       sel_mid;
    logic       sel_hi;
    logic       pfd_hold;
    logic       lock;
    logic       cal_fail;

    sdo_ctrl #(.TRIM_TABLE(TRIM_TABLE)) u_ctrl (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .op_sel    (op_sel),
        .fb        (fb),
        .win       (win),
        .band      (band),
        .fine      (fine),
        .seg       (seg),
        .fine_fast (fine_fast),
        .ratio     (ratio),
        .trim      (trim),
        .sel_lo    (sel_lo),
        .sel_mid   (sel_mid),
        .sel_hi    (sel_hi),
        .pfd_hold  (pfd_hold),
        .lock      (lock),
        .cal_fail  (cal_fail)
    );

    wire [28:0] status = {fine_fast, cal_fail, lock, pfd_hold, sel_hi, sel_mid, sel_lo, trim, ratio, seg, fine, band};

    // Each plan holds a count, the fb high time and entries of a delay after the
    // previous entry, a kind (1: fb rises, 2: win changes) and a value. A new
    // plan replaces the one being played.
    bit [PLAN_BITS-1:0] plan = '0;
    integer               playing = 0;

    task automatic play(input integer id);
        integer      count;
        logic [15:0] high_ps;
        bit [31:0] entry;
        count   = plan[15:0];
        high_ps = plan[31:16];
        for (int i = 0; i < count; i++) begin
            entry = plan[64 + 32 * i +: 32];
            #(entry[31:8]);
            if (id != playing)
                break;
            if (entry[7:5] == 3'd1) begin
                fb = 1'b1;
                fb <= #(high_ps) 1'b0;
            end else if (entry[7:5] == 3'd2) begin
                win = entry[4:0];
            end
        end
    endtask

    always @(plan) begin
        playing = playing + 1;
        fork
            play(playing);
        join_none
    end

    // a select without pfd_hold, or two selects at once
    integer select_errors = 0;

    always @(negedge ref_clk) begin
        if (rst_n === 1'b1 && ((sel_lo + sel_mid + sel_hi > 1)
                || ((sel_lo || sel_mid || sel_hi) && !pfd_hold)))
            select_errors = select_errors + 1;
    end
endmodule
