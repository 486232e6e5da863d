// Control logic of the tile clock generator. After reset the sequencer
// calibrates all three operating points; the logic then runs the point on
// op_sel from its stored codes, watches lock, and tracks drift with the fine
// code, and it holds fine_fast high for FAST_CYCLES cycles whenever it loads
// a point's codes or steps the band. Everything runs on ref_clk except the
// feedback edge counter.
module sdo_ctrl #(
    parameter TRIM_TABLE             = "rtl/trim_table.mem",
    parameter int PRESET_CYCLES      = 560,
    parameter int SETTLE_CYCLES      = 8,
    parameter int ACQUIRE_CYCLES     = 512,
    parameter int CENTRE_STEP_CYCLES = 16,
    parameter int BAND_LIMIT         = 17,
    parameter int RELOCK_CYCLES      = 180,
    parameter int OUT_CYCLES         = 16,
    parameter int TRACK_STEP_CYCLES  = 100,
    parameter int FAST_CYCLES        = 15
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [1:0] op_sel,
    input  logic       fb,
    input  logic [4:0] win,
    output logic [2:0] band,
    output logic [6:0] fine,
    output logic [7:1] seg,
    output logic       fine_fast,
    output logic [1:0] ratio,
    output logic [2:0] trim,
    output logic       sel_lo,
    output logic       sel_mid,
    output logic       sel_hi,
    output logic       pfd_hold,
    output logic       lock,
    output logic       cal_fail
);
    // resets
    logic ref_rst_n;
    logic fb_rst_n;

    sdo_reset_sync u_ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    sdo_reset_sync u_fb_reset  (.clk(fb),      .rst_n(rst_n), .rst_sync_n(fb_rst_n));

    // inputs
    logic [4:0] win_sync;
    logic [1:0] op_sync;
    logic [1:0] op_last;
    logic [2:0] edges;

    sdo_sync #(.WIDTH(5)) u_win_sync (.clk(ref_clk), .rst_n(ref_rst_n), .in(win),    .out(win_sync));
    sdo_sync #(.WIDTH(2)) u_op_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .in(op_sel), .out(op_sync));

    sdo_fb_counter u_counter (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .fb        (fb),
        .fb_rst_n  (fb_rst_n),
        .edges     (edges)
    );

    // calibration
    logic [1:0] seq_point;
    logic [2:0] seq_band;
    logic [9:0] seq_fine;
    logic [2:0] seq_trim;
    logic [2:0] want_tap;
    logic       run;
    logic       store;
    logic       seq_fail;

    sdo_sequencer #(
        .TRIM_TABLE         (TRIM_TABLE),
        .PRESET_CYCLES      (PRESET_CYCLES),
        .SETTLE_CYCLES      (SETTLE_CYCLES),
        .ACQUIRE_CYCLES     (ACQUIRE_CYCLES),
        .CENTRE_STEP_CYCLES (CENTRE_STEP_CYCLES),
        .BAND_LIMIT         (BAND_LIMIT)
    ) u_sequencer (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .edges    (edges),
        .win      (win_sync),
        .point    (seq_point),
        .band     (seq_band),
        .fine     (seq_fine),
        .trim     (seq_trim),
        .want_tap (want_tap),
        .run      (run),
        .store    (store),
        .cal_fail (seq_fail)
    );

    // operating point: a new op_sel must read the same twice, and 3 is ignored
    logic [1:0] active;
    logic       op_valid;
    logic       restart;

    assign op_valid = (op_sync == op_last) && (op_sync != 2'd3);
    assign restart  = run && op_valid && (op_sync != active);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            op_last <= 2'd0;
            active  <= 2'd0;
        end else begin
            op_last <= op_sync;
            if (op_valid)
                active <= op_sync;
        end
    end

    // stored codes and tracking
    logic [2:0] stored_band;
    logic [9:0] stored_fine;
    logic [2:0] stored_trim;
    logic       out_of_range;
    logic       step_up;
    logic       step_down;
    logic       relocking;

    sdo_points u_points (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .write        (store),
        .write_point  (seq_point),
        .write_band   (seq_band),
        .write_fine   (seq_fine),
        .write_trim   (seq_trim),
        .step_up      (step_up),
        .step_down    (step_down),
        .read_point   (active),
        .band         (stored_band),
        .fine         (stored_fine),
        .trim         (stored_trim),
        .out_of_range (out_of_range)
    );

    sdo_drift_track #(
        .OUT_CYCLES  (OUT_CYCLES),
        .STEP_CYCLES (TRACK_STEP_CYCLES)
    ) u_track (
        .clk       (ref_clk),
        .rst_n     (ref_rst_n),
        .enable    (run && !relocking && !restart),
        .win       (win_sync),
        .step_up   (step_up),
        .step_down (step_down)
    );

    logic       lock_next;
    logic       window_end;
    logic [8:0] window_count;

    sdo_lock_detect #(.RELOCK_CYCLES(RELOCK_CYCLES)) u_lock (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .edges        (edges),
        .win          (win_sync),
        .run          (run),
        .restart      (restart),
        .lock         (lock_next),
        .relocking    (relocking),
        .window_end   (window_end),
        .window_count (window_count)
    );

    // codes to the analog blocks
    logic [2:0] band_next;
    logic [9:0] fine_next;
    logic [6:0] fine_bits;
    logic [7:1] seg_bits;

    assign band_next = run ? stored_band : seq_band;
    assign fine_next = run ? stored_fine : seq_fine;

    sdo_fine_decode u_decode (.code(fine_next), .fine(fine_bits), .seg(seg_bits));

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            band     <= 3'd4;
            fine     <= 7'd0;
            seg      <= 7'b0001111;
            ratio    <= 2'd0;
            trim     <= 3'd3;
            lock     <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            band     <= band_next;
            fine     <= fine_bits;
            seg      <= seg_bits;
            ratio    <= run ? active : seq_point;
            trim     <= run ? stored_trim : seq_trim;
            lock     <= lock_next && !restart;
            cal_fail <= cal_fail || seq_fail || out_of_range;
        end
    end

    // Fine filter bypass. A load is a change of the point whose codes the
    // outputs carry (each calibration point, the entry to RUN, every op_sel
    // change) or of the band, seen as the outputs take it. Fine steps alone,
    // from centring or tracking, never raise fine_fast. Reset counts as the
    // load of point 0's start codes.
    localparam int FAST_BITS = $clog2(FAST_CYCLES);

    logic [2:0]           source_now;
    logic [2:0]           source_last;
    logic                 load;
    logic [FAST_BITS-1:0] fast_left;

    assign source_now = {run, run ? active : seq_point};
    assign load       = (source_now != source_last) || (band_next != band);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            source_last <= 3'b000;
            fine_fast   <= 1'b1;
            fast_left   <= FAST_BITS'(FAST_CYCLES - 1);
        end else begin
            source_last <= source_now;
            if (load) begin
                fine_fast <= 1'b1;
                fast_left <= FAST_BITS'(FAST_CYCLES - 1);
            end else if (fast_left != '0)
                fast_left <= fast_left - 1'b1;
            else
                fine_fast <= 1'b0;
        end
    end

    // Taps break before make, and pfd_hold rises a cycle before a select and
    // falls a cycle after it, so the PFD is never active while vc is forced.
    logic [2:0] select;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            select   <= 3'b000;
            pfd_hold <= 1'b1;
        end else begin
            pfd_hold <= (want_tap != 3'b000) || (select != 3'b000);
            if (select != 3'b000 && select != want_tap)
                select <= 3'b000;
            else if (pfd_hold)
                select <= want_tap;
        end
    end

    assign sel_lo  = select[0];
    assign sel_mid = select[1];
    assign sel_hi  = select[2];
endmodule
