// Demultiplexer to word stage

module devis_deserializer (
    input  logic        clk250,
    input  logic        rst250_n,
    input  logic        second_half,
    input  logic        clk125,
    input  logic        rst125_n,
    input  logic [3:0]  d0q,
    input  logic [3:0]  e0q,
    input  logic [3:0]  d1q,
    input  logic [3:0]  e1q,
    input  logic        order,
    input  logic        odd_delay,
    input  logic [3:0]  slip,
    output logic [31:0] raw,
    output logic [15:0] data,
    output logic [15:0] error,
    output logic [15:0] word
);

    logic [15:0] first_capture;
    logic [31:0] pair;
    logic [3:0]  last_bit;
    logic [15:0] data_next;
    logic [15:0] error_next;
    logic [7:0]  first_data, second_data, first_error, second_error;
    logic [7:0]  late_data, late_error;
    logic        last_data, last_error;

    // Capture the older half on the edge where clk125 rises and close the pair on the
    // other edge, so that the pair is stable whenever a clk125 flop samples it.
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            first_capture <= '0;
            pair <= '0;
        end else if (!second_half) begin
            first_capture <= {e1q, d1q, e0q, d0q};
        end else begin
            pair <= {e1q, first_capture[15:12], d1q, first_capture[11:8],
                     e0q, first_capture[7:4], d0q, first_capture[3:0]};
        end
    end

    // interleave the two phases in serial order
    assign first_data   = order ? pair[23:16] : pair[7:0];
    assign first_error  = order ? pair[31:24] : pair[15:8];
    assign second_data  = order ? pair[7:0]   : pair[23:16];
    assign second_error = order ? pair[15:8]  : pair[31:24];
    assign last_data    = order ? last_bit[0] : last_bit[2];
    assign last_error   = order ? last_bit[1] : last_bit[3];
    assign late_data    = odd_delay ? {second_data[6:0], last_data}   : second_data;
    assign late_error   = odd_delay ? {second_error[6:0], last_error} : second_error;

    for (genvar i = 0; i < 8; i++) begin : interleave
        assign data_next[2*i]    = first_data[i];
        assign data_next[2*i+1]  = late_data[i];
        assign error_next[2*i]   = first_error[i];
        assign error_next[2*i+1] = late_error[i];
    end

    // register the words and apply the bit slip
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            raw <= '0;
            data <= '0;
            error <= '0;
            word <= '0;
            last_bit <= '0;
        end else begin
            raw <= pair;
            data <= data_next;
            error <= error_next;
            word <= 16'({data_next, data} >> slip);
            last_bit <= {pair[31], pair[23], pair[15], pair[7]};
        end
    end

endmodule
