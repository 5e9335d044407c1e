// Mueller-Muller phase detector

module devis_mm_detector (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [15:0]       data,
    input  logic [15:0]       error,
    input  logic [15:0]       phase0_mask,
    input  logic [1:0]        phase_ok,
    output logic signed [5:0] vote,
    output logic [4:0]        estimates
);

    logic [1:0]  last_data;
    logic        last_error;
    logic        last_valid;
    logic [15:0] valid;
    logic [17:0] decided;
    logic [15:0] sample_data;
    logic [15:0] sample_error;
    logic [15:0] sample_valid;
    logic [15:0] use_sample;
    logic [15:0] later;
    logic [15:0] earlier;

    function automatic logic [4:0] ones16(input logic [15:0] value);
        ones16 = 5'($countones(value));
    endfunction

    assign valid = (phase_ok[0] ? phase0_mask : 16'h0000) | (phase_ok[1] ? ~phase0_mask : 16'h0000);

    // line up bit 15 of the last word and bits 0 to 14 of this one with both neighbours
    assign decided      = {data, last_data};
    assign sample_data  = decided[16:1];
    assign sample_error = {error[14:0], last_error};
    assign sample_valid = {valid[14:0], last_valid};

    // Each sample read as 1 whose neighbours differ gives err * (d[k-1] - d[k+1]) / 2,
    // which estimates post-cursor minus pre-cursor. It is positive when the phase is
    // early, so a positive vote moves the phase later.
    assign use_sample = sample_valid & sample_data & (decided[15:0] ^ decided[17:2]);
    assign later      = use_sample & ~(sample_error ^ decided[15:0]);
    assign earlier    = use_sample & (sample_error ^ decided[15:0]);

    assign vote = $signed({1'b0, ones16(later)}) - $signed({1'b0, ones16(earlier)});
    assign estimates = ones16(later | earlier);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_data <= '0;
            last_error <= 1'b0;
            last_valid <= 1'b0;
        end else begin
            last_data <= data[15:14];
            last_error <= error[15];
            last_valid <= valid[15];
        end
    end

endmodule
