// Register block

module devis_registers #(
    parameter logic [15:0] SCAN_DWELL_RESET = 16'd256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  reg_addr,
    input  logic        reg_wr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    input  logic [3:0]  state,
    input  logic [3:0]  failed_state,
    input  logic        locked,
    input  logic        train_done,
    input  logic        train_error,
    input  logic        synced,
    input  logic        far_end_idle,
    input  logic        centre_converged,
    input  logic        cal_busy,
    input  logic        centre_busy,
    input  logic        scan_busy,
    input  logic        scan_done,
    input  logic        align_load,
    input  logic [1:0]  align_value,
    input  logic [3:0]  trim_load,
    input  logic [31:0] trim_value,
    input  logic [3:0]  stuck,
    input  logic [3:0]  not_quiet,
    input  logic [9:0]  dlev,
    input  logic [6:0]  pi_code,
    input  logic [15:0] integral,
    input  logic        bias_load,
    input  logic [7:0]  bias_value,
    input  logic [15:0] error_count,
    input  logic [31:0] bit_count,
    input  logic [15:0] scan_count,
    input  logic [7:0]  early_even,
    input  logic [7:0]  late_even,
    input  logic [7:0]  early_odd,
    input  logic [7:0]  late_odd,

    output logic        start,
    output logic        hold_proportional,
    output logic        hold_dlev,
    output logic        cal_bypass,
    output logic        centre_bypass,
    output logic        align_manual,
    output logic        prbs_clear,
    output logic        prbs_resync,
    output logic        order,
    output logic        odd_delay,
    output logic [3:0]  slip,
    output logic [31:0] trims,
    output logic        dlev_load,
    output logic [9:0]  dlev_value,
    output logic [7:0]  bias,
    output logic [7:0]  scan_phase,
    output logic [7:0]  scan_threshold,
    output logic        scan_select,
    output logic        scan_start,
    output logic [15:0] scan_dwell
);

    localparam logic [5:0] CONTROL        = 6'h00;
    localparam logic [5:0] STATUS         = 6'h01;
    localparam logic [5:0] FAILED_STATE   = 6'h02;
    localparam logic [5:0] ALIGNMENT      = 6'h03;
    localparam logic [5:0] TRIM_D0        = 6'h04;
    localparam logic [5:0] TRIM_E0        = 6'h05;
    localparam logic [5:0] TRIM_D1        = 6'h06;
    localparam logic [5:0] TRIM_E1        = 6'h07;
    localparam logic [5:0] CAL_FLAGS      = 6'h08;
    localparam logic [5:0] DLEV           = 6'h09;
    localparam logic [5:0] PI_CODE        = 6'h0A;
    localparam logic [5:0] INTEGRAL       = 6'h0B;
    localparam logic [5:0] BIAS           = 6'h0C;
    localparam logic [5:0] PRBS_ERRORS    = 6'h0D;
    localparam logic [5:0] PRBS_BITS_LOW  = 6'h0E;
    localparam logic [5:0] PRBS_BITS_HIGH = 6'h0F;
    localparam logic [5:0] SCAN_PHASE     = 6'h10;
    localparam logic [5:0] SCAN_THRESHOLD = 6'h11;
    localparam logic [5:0] SCAN_CONTROL   = 6'h12;
    localparam logic [5:0] SCAN_DWELL     = 6'h13;
    localparam logic [5:0] SCAN_COUNT     = 6'h14;
    localparam logic [5:0] EDGES_EVEN     = 6'h15;
    localparam logic [5:0] EDGES_ODD      = 6'h16;

    logic [15:0] bits_high;

    // write port and loads from the units
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start <= 1'b0;
            hold_proportional <= 1'b0;
            hold_dlev <= 1'b0;
            cal_bypass <= 1'b0;
            centre_bypass <= 1'b0;
            align_manual <= 1'b0;
            prbs_clear <= 1'b0;
            prbs_resync <= 1'b0;
            order <= 1'b0;
            odd_delay <= 1'b0;
            slip <= '0;
            trims <= '0;
            dlev_load <= 1'b0;
            dlev_value <= '0;
            bias <= '0;
            scan_phase <= '0;
            scan_threshold <= '0;
            scan_select <= 1'b0;
            scan_start <= 1'b0;
            scan_dwell <= SCAN_DWELL_RESET;
        end else begin
            start <= 1'b0;
            prbs_clear <= 1'b0;
            prbs_resync <= 1'b0;
            dlev_load <= 1'b0;
            scan_start <= 1'b0;

            if (align_load) {odd_delay, order} <= align_value;
            for (int s = 0; s < 4; s++)
                if (trim_load[s]) trims[8*s +: 8] <= trim_value[8*s +: 8];
            if (bias_load) bias <= bias_value;

            if (reg_wr) begin
                case (reg_addr)
                    CONTROL: begin
                        start <= reg_wdata[0];
                        hold_proportional <= reg_wdata[1];
                        hold_dlev <= reg_wdata[2];
                        cal_bypass <= reg_wdata[3];
                        centre_bypass <= reg_wdata[4];
                        align_manual <= reg_wdata[5];
                        prbs_clear <= reg_wdata[6];
                        prbs_resync <= reg_wdata[7];
                    end
                    ALIGNMENT: {slip, odd_delay, order} <= reg_wdata[5:0];
                    TRIM_D0: trims[7:0] <= reg_wdata[7:0];
                    TRIM_E0: trims[15:8] <= reg_wdata[7:0];
                    TRIM_D1: trims[23:16] <= reg_wdata[7:0];
                    TRIM_E1: trims[31:24] <= reg_wdata[7:0];
                    DLEV: begin
                        dlev_load <= 1'b1;
                        dlev_value <= reg_wdata[9:0];
                    end
                    BIAS: bias <= reg_wdata[7:0];
                    SCAN_PHASE: scan_phase <= reg_wdata[7:0];
                    SCAN_THRESHOLD: scan_threshold <= reg_wdata[7:0];
                    SCAN_CONTROL: begin
                        scan_start <= reg_wdata[0];
                        scan_select <= reg_wdata[1];
                    end
                    SCAN_DWELL: scan_dwell <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // registered read port, with the upper bit count held at a read of the lower
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
            bits_high <= '0;
        end else begin
            case (reg_addr)
                CONTROL:        reg_rdata <= {10'b0, align_manual, centre_bypass, cal_bypass, hold_dlev, hold_proportional, 1'b0};
                STATUS:         reg_rdata <= {3'b0, scan_busy, centre_busy, cal_busy, centre_converged, far_end_idle,
                                              synced, train_error, train_done, locked, state};
                FAILED_STATE:   reg_rdata <= {12'b0, failed_state};
                ALIGNMENT:      reg_rdata <= {10'b0, slip, odd_delay, order};
                TRIM_D0:        reg_rdata <= {{8{trims[7]}}, trims[7:0]};
                TRIM_E0:        reg_rdata <= {{8{trims[15]}}, trims[15:8]};
                TRIM_D1:        reg_rdata <= {{8{trims[23]}}, trims[23:16]};
                TRIM_E1:        reg_rdata <= {{8{trims[31]}}, trims[31:24]};
                CAL_FLAGS:      reg_rdata <= {8'b0, not_quiet, stuck};
                DLEV:           reg_rdata <= {6'b0, dlev};
                PI_CODE:        reg_rdata <= {9'b0, pi_code};
                INTEGRAL:       reg_rdata <= integral;
                BIAS:           reg_rdata <= {{8{bias[7]}}, bias};
                PRBS_ERRORS:    reg_rdata <= error_count;
                PRBS_BITS_LOW:  reg_rdata <= bit_count[15:0];
                PRBS_BITS_HIGH: reg_rdata <= bits_high;
                SCAN_PHASE:     reg_rdata <= {{8{scan_phase[7]}}, scan_phase};
                SCAN_THRESHOLD: reg_rdata <= {{8{scan_threshold[7]}}, scan_threshold};
                SCAN_CONTROL:   reg_rdata <= {6'b0, scan_busy, scan_done, 6'b0, scan_select, 1'b0};
                SCAN_DWELL:     reg_rdata <= scan_dwell;
                SCAN_COUNT:     reg_rdata <= scan_count;
                EDGES_EVEN:     reg_rdata <= {late_even, early_even};
                EDGES_ODD:      reg_rdata <= {late_odd, early_odd};
                default:        reg_rdata <= '0;
            endcase
            if (reg_addr == PRBS_BITS_LOW) bits_high <= bit_count[31:16];
        end
    end

endmodule
