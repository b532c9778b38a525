// Start-up calibration of the sadrim delay code by a binary search on the comparator.
`timescale 1ns / 1ps

module sadrim_cal #(
    parameter int CODE_OFFSET = 8
) (
    input  logic       CKCAL,     // 500 MHz while it runs
    input  logic       RSTN,      // asynchronous, from the timing block
    input  logic       DEC,       // asynchronous to the logic clock
    output logic [4:0] CODE,
    output logic       RESEN,
    output logic       CMPEN,
    output logic       DONE
);

    localparam int WAIT_CLOCKS = 12;
    localparam int STEP_CLOCKS = 5;

    typedef enum logic [1:0] {
        WAIT   = 2'd0,
        SEARCH = 2'd1,
        HOLD   = 2'd2
    } state_t;

    // LOGIC CLOCK
    logic clock;

    always_ff @(posedge CKCAL or negedge RSTN) begin
        if (!RSTN) clock <= 1'b0;
        else clock <= ~clock;
    end

    // DECISION RETIMING
    logic [1:0] decision_sync;

    always_ff @(posedge clock or negedge RSTN) begin
        if (!RSTN) decision_sync <= 2'b00;
        else decision_sync <= {decision_sync[0], DEC};
    end

    logic decision;
    assign decision = decision_sync[1];

    // SEARCH STATE
    state_t     state, state_next;
    logic [3:0] count, count_next;
    logic [4:0] trial, trial_next;  // bit under test, one-hot
    logic [4:0] code, code_next;
    logic       resen_next, cmpen_next, done_next;

    logic [4:0] decided, corrected;

    // DEC high: the pulse was too short, so the trial bit stays
    always_comb begin
        decided   = decision ? code : code & ~trial;
        corrected = decided < 5'(CODE_OFFSET) ? 5'd0 : decided - 5'(CODE_OFFSET);

        state_next = state;
        count_next = count + 4'd1;
        trial_next = trial;
        code_next  = code;
        resen_next = RESEN;
        cmpen_next = CMPEN;
        done_next  = DONE;

        case (state)
            // The first logic clock starts the count, so the search starts twelve
            // clocks after it.
            WAIT: begin
                if (count == 4'(WAIT_CLOCKS)) begin
                    state_next = SEARCH;
                    count_next = '0;
                    trial_next = 5'b10000;
                    code_next  = 5'b10000;
                    resen_next = 1'b1;
                    cmpen_next = 1'b1;
                end
            end

            SEARCH: begin
                if (count == 4'(STEP_CLOCKS - 1)) begin
                    count_next = '0;
                    trial_next = trial >> 1;
                    code_next  = decided | (trial >> 1);
                    if (trial == 5'b00001) begin
                        state_next = HOLD;
                        code_next  = corrected;
                        cmpen_next = 1'b0;
                        done_next  = 1'b1;
                    end
                end
            end

            HOLD: begin
                count_next = count;
            end

            default: begin
                state_next = WAIT;
                count_next = '0;
            end
        endcase
    end

    always_ff @(posedge clock or negedge RSTN) begin
        if (!RSTN) begin
            state <= WAIT;
            count <= '0;
            trial <= '0;
            code  <= '0;
            RESEN <= 1'b0;
            CMPEN <= 1'b0;
            DONE  <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            trial <= trial_next;
            code  <= code_next;
            RESEN <= resen_next;
            CMPEN <= cmpen_next;
            DONE  <= done_next;
        end
    end

    assign CODE = code;

endmodule
