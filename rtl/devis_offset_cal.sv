// Slicer offset calibration

module devis_offset_cal #(
    parameter int SETTLE_WAIT = 8,
    parameter int COUNT_CYCLES = 32,
    parameter int VOTE_SPAN = 16,
    parameter int VOTE_ONES_MIN = 231,
    parameter int VOTE_ONES_MAX = 25
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] raw,
    output logic        busy,
    output logic        done,
    output logic [31:0] codes,
    output logic [3:0]  trim_load,
    output logic [31:0] trim_value,
    output logic [3:0]  stuck,
    output logic [3:0]  not_quiet
);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} phase_t;

    phase_t      phase;
    logic [3:0]  step;
    logic [7:0]  timer;
    logic [31:0] search;
    logic [35:0] ones;
    logic [3:0]  seen_one;
    logic [3:0]  seen_zero;
    logic [3:0]  low_ok;
    logic [31:0] kept;

    function automatic logic [3:0] ones8(input logic [7:0] value);
        ones8 = 4'($countones(value));
    endfunction

    // clamp a signed sum to the DAC range
    function automatic logic [7:0] clamp(input logic signed [9:0] value);
        if (value > 10'sd127) clamp = 8'sd127;
        else if (value < -10'sd127) clamp = -8'sd127;
        else clamp = value[7:0];
    endfunction

    // turn a search register into a signed code
    function automatic logic [7:0] to_code(input logic [7:0] unsigned_code);
        to_code = clamp($signed({2'b00, unsigned_code}) - 10'sd128);
    endfunction

    function automatic logic [7:0] offset_code(input logic [7:0] unsigned_code, input int delta);
        offset_code = clamp($signed({2'b00, unsigned_code}) - 10'sd128 + 10'(delta));
    endfunction

    assign busy = (phase != IDLE);

    // keep a search bit where the slicer mostly reads 1
    for (genvar s = 0; s < 4; s++) begin : search_bit
        assign kept[8*s +: 8] = search[8*s +: 8]
                                | ((step < 4'd8 && ones[9*s +: 9] >= 9'(4 * COUNT_CYCLES)) ? (8'h80 >> step) : 8'h00);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            step <= '0;
            timer <= '0;
            search <= '0;
            ones <= '0;
            seen_one <= '0;
            seen_zero <= '0;
            low_ok <= '0;
            codes <= '0;
            done <= 1'b0;
            trim_load <= '0;
            trim_value <= '0;
            stuck <= '0;
            not_quiet <= '0;
        end else begin
            done <= 1'b0;
            trim_load <= '0;
            case (phase)
                IDLE: begin
                    if (start) begin
                        step <= '0;
                        timer <= '0;
                        search <= '0;
                        seen_one <= '0;
                        seen_zero <= '0;
                        codes <= '0;
                        phase <= SETTLE;
                    end
                end

                // wait for the code to reach the slicers
                SETTLE: begin
                    if (timer == 8'(SETTLE_WAIT - 1)) begin
                        timer <= '0;
                        ones <= '0;
                        phase <= COUNT;
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end

                // count ones over 256 decisions
                COUNT: begin
                    for (int s = 0; s < 4; s++) begin
                        ones[9*s +: 9] <= ones[9*s +: 9] + 9'(ones8(raw[8*s +: 8]));
                        if (raw[8*s +: 8] != 8'h00) seen_one[s] <= 1'b1;
                        if (raw[8*s +: 8] != 8'hFF) seen_zero[s] <= 1'b1;
                    end
                    if (timer == 8'(COUNT_CYCLES - 1)) begin
                        timer <= '0;
                        phase <= DECIDE;
                    end else begin
                        timer <= timer + 8'd1;
                    end
                end

                // step the search, then vote either side of its result
                DECIDE: begin
                    phase <= SETTLE;
                    step <= step + 4'd1;
                    for (int s = 0; s < 4; s++) begin
                        if (step < 4'd8) begin
                            search[8*s +: 8] <= kept[8*s +: 8];
                            if (step < 4'd7) codes[8*s +: 8] <= to_code(kept[8*s +: 8] | (8'h40 >> step));
                            else codes[8*s +: 8] <= offset_code(kept[8*s +: 8], -VOTE_SPAN);
                        end else if (step == 4'd8) begin
                            low_ok[s] <= (ones[9*s +: 9] >= 9'(VOTE_ONES_MIN));
                            codes[8*s +: 8] <= offset_code(kept[8*s +: 8], VOTE_SPAN);
                        end else begin
                            stuck[s] <= !(seen_one[s] && seen_zero[s]);
                            not_quiet[s] <= !(low_ok[s] && ones[9*s +: 9] <= 9'(VOTE_ONES_MAX));
                            trim_value[8*s +: 8] <= to_code(kept[8*s +: 8]);
                            trim_load[s] <= seen_one[s] && seen_zero[s] && low_ok[s]
                                            && ones[9*s +: 9] <= 9'(VOTE_ONES_MAX);
                            codes[8*s +: 8] <= '0;
                        end
                    end
                    if (step == 4'd9) begin
                        phase <= IDLE;
                        done <= 1'b1;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
