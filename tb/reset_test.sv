// Reset test for the lane logic

`timescale 1ns / 1ps

module reset_test;

    logic        clk250 = 1'b0;
    logic        rst_n;
    logic [3:0]  d0q, e0q, d1q, e1q;
    logic        far_end_idle;
    logic [5:0]  reg_addr;
    logic        reg_wr;
    logic [15:0] reg_wdata;

    logic [6:0]  pi_code;
    logic [7:0]  d0_code, e0_code, d1_code, e1_code;
    logic        cal_short, clk125, word_valid, train_done, train_error;
    logic [15:0] word, reg_rdata;

    devis_logic #(.SETTLE_CYCLES(20)) dut (.*);

    always #2 clk250 = !clk250;

    // count output bits that are X or Z
    function automatic int unknown_bits();
        logic [127:0] outputs;
        int count;
        outputs = {pi_code, d0_code, e0_code, d1_code, e1_code, cal_short, clk125,
                   word, word_valid, reg_rdata, train_done, train_error};
        count = 0;
        for (int i = 0; i < 7 + 32 + 2 + 16 + 1 + 16 + 2; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    int during_reset;
    int after_reset;

    initial begin
        // hold reset with every input unknown, from an unknown start
        #1 rst_n = 1'b0;
        {d0q, e0q, d1q, e1q} = 'x;
        far_end_idle = 1'bx;
        reg_addr = 'x;
        reg_wr = 1'bx;
        reg_wdata = 'x;
        repeat (16) @(posedge clk250);
        #1 during_reset = unknown_bits();
        $display("unknown output bits during reset: %0d", during_reset);

        // release it with the inputs driven
        @(negedge clk250);
        {d0q, e0q, d1q, e1q} = '0;
        far_end_idle = 1'b0;
        reg_addr = 6'h01;
        reg_wr = 1'b0;
        reg_wdata = '0;
        rst_n = 1'b1;
        repeat (64) @(posedge clk250);
        #1 after_reset = unknown_bits();
        $display("unknown output bits after reset: %0d", after_reset);
        $display("unknown output bits in all: %0d", during_reset + after_reset);
        $finish;
    end

endmodule
