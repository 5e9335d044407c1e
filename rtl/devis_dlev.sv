// Data level adaptation

module devis_dlev #(
    parameter int STEP_LIMIT = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] data,
    input  logic [15:0] error,
    input  logic [15:0] phase0_mask,
    input  logic [1:0]  phase_ok,
    input  logic        load,
    input  logic [9:0]  load_value,
    output logic [9:0]  level
);

    localparam logic signed [6:0] LIMIT = 7'(STEP_LIMIT);

    logic [15:0]       used;
    logic [4:0]        rises;
    logic [4:0]        falls;
    logic signed [6:0] step;
    logic signed [11:0] next_level;

    function automatic logic [4:0] ones16(input logic [15:0] value);
        ones16 = 5'($countones(value));
    endfunction

    // vote the data 1s of each usable phase
    assign used  = data & ((phase_ok[0] ? phase0_mask : 16'h0000) | (phase_ok[1] ? ~phase0_mask : 16'h0000));
    assign rises = ones16(used & error);
    assign falls = ones16(used & ~error);

    always_comb begin
        step = $signed({2'b00, rises}) - $signed({2'b00, falls});
        if (step > LIMIT) step = LIMIT;
        if (step < -LIMIT) step = -LIMIT;
        next_level = $signed({2'b00, level}) + 12'(step);
    end

    // saturate the accumulator at both ends
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level <= '0;
        end else if (load) begin
            level <= load_value;
        end else if (enable) begin
            if (next_level < 0) level <= '0;
            else if (next_level > 12'sd1023) level <= 10'd1023;
            else level <= next_level[9:0];
        end
    end

endmodule
