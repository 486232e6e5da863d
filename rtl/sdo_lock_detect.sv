// Lock indicator. Free-running 64-cycle windows count feedback edges; a window
// is good when it counts exactly 64 with vc inside the inner window throughout.
// Lock is asserted after four good windows in a row, once the relock timer has
// run out, and it is cleared by a count error of two or more, by vc outside the
// outer window, or at once by an operating-point change (restart).
module sdo_lock_detect #(
    parameter int RELOCK_CYCLES = 180
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] edges,
    input  logic [4:0] win,
    input  logic       run,
    input  logic       restart,
    output logic       lock,
    output logic       relocking,
    output logic       window_end,
    output logic [8:0] window_count
);
    localparam int TIMER_BITS = $clog2(RELOCK_CYCLES + 1);

    logic       inner_now;
    logic       outer_bad;
    logic [5:0] cycle;
    logic [8:0] total;
    logic       inner_all;
    logic [2:0] good;
    logic [TIMER_BITS-1:0] timer;

    assign inner_now = win[1] & ~win[3];
    assign outer_bad = ~win[0] | win[4];

    // windows
    logic [8:0] count_now;
    logic       inner_window;
    logic       exact;
    logic       error_two;

    assign count_now    = total + 9'(edges);
    assign inner_window = inner_all & inner_now;
    assign exact        = (count_now == 9'd64);
    assign error_two    = (count_now >= 9'd66) || (count_now <= 9'd62);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= '0;
            total        <= '0;
            inner_all    <= 1'b1;
            window_end   <= 1'b0;
            window_count <= '0;
        end else begin
            cycle      <= cycle + 6'd1;
            window_end <= (cycle == 6'd63);
            if (cycle == 6'd63) begin
                window_count <= count_now;
                total        <= '0;
                inner_all    <= 1'b1;
            end else begin
                total     <= count_now;
                inner_all <= inner_window;
            end
        end
    end

    // lock
    assign relocking = (timer != '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock  <= 1'b0;
            good  <= '0;
            timer <= TIMER_BITS'(RELOCK_CYCLES);
        end else if (!run) begin
            lock  <= 1'b0;
            good  <= '0;
            timer <= TIMER_BITS'(RELOCK_CYCLES);
        end else begin
            if (restart)
                timer <= TIMER_BITS'(RELOCK_CYCLES);
            else if (timer != '0)
                timer <= timer - 1'b1;

            if (cycle == 6'd63) begin
                if (exact && inner_window)
                    good <= (good == 3'd4) ? good : good + 3'd1;
                else
                    good <= '0;
            end

            if (restart)
                lock <= 1'b0;
            else if (lock && (outer_bad || (cycle == 6'd63 && error_two))) begin
                lock <= 1'b0;
                good <= '0;
            end else if (!lock && timer == '0 && good == 3'd4 && inner_now)
                lock <= 1'b1;
        end
    end
endmodule
