// Phase rate estimator

module devis_rate_estimator #(
    parameter int WINDOW_SHIFT = 10
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               tracking,
    input  logic signed [17:0] step,
    output logic signed [15:0] rate,
    output logic               valid
);

    localparam int WIDTH = 20 + 2 * WINDOW_SHIFT;
    localparam logic [WINDOW_SHIFT+1:0] QUIET_CYCLES = (WINDOW_SHIFT + 2)'((2 << WINDOW_SHIFT) + 256);

    logic [WINDOW_SHIFT-1:0]  count;
    logic [WINDOW_SHIFT+1:0]  quiet;
    logic signed [WIDTH-1:0]  running;
    logic signed [WIDTH-1:0]  running_sum;
    logic signed [WIDTH-1:0]  last_sum;
    logic signed [WIDTH-1:0]  last_sum_of_sums;
    logic signed [WIDTH-1:0]  running_next;
    logic signed [WIDTH-1:0]  sum_next;
    logic signed [WIDTH-1:0]  difference;

    // The difference of the mean phase over two adjacent windows, over the square of the
    // window, gives the rate. The phase's dither then averages out, where the integral's
    // own wander would not. A hold lets the phase stray from the data, so only windows
    // that begin at least 256 cycles after the last hold count.
    assign running_next = running + WIDTH'(step);
    assign sum_next     = running_sum + running_next;
    assign difference   = (last_sum <<< WINDOW_SHIFT) - last_sum_of_sums + sum_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            quiet <= '0;
            running <= '0;
            running_sum <= '0;
            last_sum <= '0;
            last_sum_of_sums <= '0;
            rate <= '0;
            valid <= 1'b0;
        end else if (clear) begin
            count <= '0;
            quiet <= '0;
            running <= '0;
            running_sum <= '0;
            valid <= 1'b0;
        end else begin
            count <= count + 1'b1;
            if (!tracking) quiet <= '0;
            else if (quiet != '1) quiet <= quiet + 1'b1;
            if (count == '1) begin
                running <= '0;
                running_sum <= '0;
                last_sum <= running_next;
                last_sum_of_sums <= sum_next;
                if (tracking && quiet >= QUIET_CYCLES) begin
                    rate <= 16'(difference >>> (2 * WINDOW_SHIFT));
                    valid <= 1'b1;
                end
            end else begin
                running <= running_next;
                running_sum <= sum_next;
            end
        end
    end

endmodule
