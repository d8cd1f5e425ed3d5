// Register block on clk250 with control, time-outs, status and every counter
`timescale 1ns / 1ps

module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        force_codes,
    output logic [15:0] cal_timeout,
    output logic [15:0] coarse_words,
    output logic [15:0] fine_words,
    output logic [15:0] check_timeout,
    input  logic [15:0] status,
    input  logic [15:0] check_errors,
    input  logic [9:0]  counters [12],
    output logic [11:0] counter_load,
    output logic [9:0]  load_value
);

    localparam logic [5:0] CONTROL = 6'h00, STATUS = 6'h01, CAL_TIMEOUT = 6'h02, COARSE_WORDS = 6'h03,
                           FINE_WORDS = 6'h04, CHECK_TIMEOUT = 6'h05, CHECK_ERRORS = 6'h06,
                           COUNTERS_A = 6'h10, COUNTERS_B = 6'h18;

    // h2, h3, h4, dc, m and z from 0x10 for A and from 0x18 for B
    function automatic int counter_index(logic [5:0] address);
        if (address >= COUNTERS_A && address < COUNTERS_A + 6'd6)
            return int'(address - COUNTERS_A);
        if (address >= COUNTERS_B && address < COUNTERS_B + 6'd6)
            return 6 + int'(address - COUNTERS_B);
        return -1;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            force_codes   <= 1'b0;
            cal_timeout   <= 16'd1024;
            coarse_words  <= 16'd1024;
            fine_words    <= 16'd2048;
            check_timeout <= 16'd2048;
        end else begin
            if (reg_we) begin
                case (reg_addr)
                    CONTROL:       force_codes   <= reg_wdata[0];
                    CAL_TIMEOUT:   cal_timeout   <= reg_wdata;
                    COARSE_WORDS:  coarse_words  <= reg_wdata;
                    FINE_WORDS:    fine_words    <= reg_wdata;
                    CHECK_TIMEOUT: check_timeout <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        for (int index = 0; index < 12; index++)
            counter_load[index] = reg_we && counter_index(reg_addr) == index;
    end
    assign load_value = reg_wdata[9:0];

    always_comb begin
        case (reg_addr)
            CONTROL:       reg_rdata = {15'd0, force_codes};
            STATUS:        reg_rdata = status;
            CAL_TIMEOUT:   reg_rdata = cal_timeout;
            COARSE_WORDS:  reg_rdata = coarse_words;
            FINE_WORDS:    reg_rdata = fine_words;
            CHECK_TIMEOUT: reg_rdata = check_timeout;
            CHECK_ERRORS:  reg_rdata = check_errors;
            default: begin
                // one compare per counter, a shallower read than indexing by counter_index
                reg_rdata = 16'd0;
                for (int index = 0; index < 6; index++) begin
                    if (reg_addr == COUNTERS_A + 6'(index))
                        reg_rdata = {6'd0, counters[index]};
                    if (reg_addr == COUNTERS_B + 6'(index))
                        reg_rdata = {6'd0, counters[6 + index]};
                end
            end
        endcase
    end

endmodule
