// PRBS7 checker, 16 bits a cycle

module devis_prbs_checker #(
    parameter int SYNC_WORDS = 4,
    parameter int LOSS_WORDS = 8,
    parameter int LOSS_ERRORS = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data,
    input  logic        resync,
    input  logic        loss_enable,
    input  logic        count_clear,
    input  logic        count_enable,
    output logic        synced,
    output logic [15:0] reference,
    output logic [4:0]  word_errors,
    output logic [15:0] error_count,
    output logic [31:0] bit_count
);

    logic [6:0]  history;
    logic [6:0]  state;
    logic [22:0] received;
    logic [15:0] predicted;
    logic [15:0] mismatch;
    logic [3:0]  good_words;
    logic [3:0]  bad_words;

    function automatic logic [4:0] ones16(input logic [15:0] value);
        ones16 = 5'($countones(value));
    endfunction

    // predict each bit from the received bits 6 and 7 before it
    assign received = {data, history};
    assign predicted = received[16:1] ^ received[15:0];

    // run the generator on from the checker's own state
    function automatic logic [15:0] run16(input logic [6:0] seed);
        logic [22:0] chain;
        chain = {16'b0, seed};
        for (int i = 0; i < 16; i++) chain[i + 7] = chain[i + 1] ^ chain[i];
        run16 = chain[22:7];
    endfunction

    assign reference = run16(state);

    assign mismatch = synced ? data ^ reference : data ^ predicted;
    assign word_errors = ones16(mismatch);

    // synchronise, then free-run
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            state <= '0;
            synced <= 1'b0;
            good_words <= '0;
            bad_words <= '0;
        end else begin
            history <= data[15:9];
            if (resync) begin
                synced <= 1'b0;
                good_words <= '0;
                bad_words <= '0;
            end else if (!synced) begin
                bad_words <= '0;
                if (word_errors != 0) begin
                    good_words <= '0;
                end else if (good_words == 4'(SYNC_WORDS - 1)) begin
                    synced <= 1'b1;
                    state <= data[15:9];
                end else begin
                    good_words <= good_words + 4'd1;
                end
            end else begin
                state <= reference[15:9];
                if (loss_enable && word_errors > 5'(LOSS_ERRORS)) begin
                    if (bad_words == 4'(LOSS_WORDS - 1)) begin
                        synced <= 1'b0;
                        good_words <= '0;
                        bad_words <= '0;
                    end else begin
                        bad_words <= bad_words + 4'd1;
                    end
                end else begin
                    bad_words <= '0;
                end
            end
        end
    end

    // count bits and errors while synchronised
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_count <= '0;
            bit_count <= '0;
        end else if (count_clear) begin
            error_count <= '0;
            bit_count <= '0;
        end else if (count_enable && synced) begin
            bit_count <= bit_count + 32'd16;
            if (17'(error_count) + 17'(word_errors) > 17'hFFFF) error_count <= 16'hFFFF;
            else error_count <= error_count + 16'(word_errors);
        end
    end

endmodule
