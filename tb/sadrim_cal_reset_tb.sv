// Reset test of the calibration logic: every output known and at its reset value.
`timescale 1ns / 1ps

module sadrim_cal_reset_tb;

    localparam real CKCAL_HALF = 1.0;  // 500 MHz
    localparam logic [4:0] TARGET = 5'd19;
    localparam int TIMEOUT = 2000;  // ns

    logic       CKCAL, RSTN, DEC;
    logic [4:0] CODE;
    logic       RESEN, CMPEN, DONE;
    logic       clock_on = 1'b0;
    logic       comparator_on = 1'b0;

    int unknowns = 0;
    int mismatches = 0;
    int checks = 0;

    sadrim_cal dut (
        .CKCAL(CKCAL),
        .RSTN (RSTN),
        .DEC  (DEC),
        .CODE (CODE),
        .RESEN(RESEN),
        .CMPEN(CMPEN),
        .DONE (DONE)
    );

    // STIMULUS
    initial begin
        CKCAL = 1'bx;
        wait (clock_on);
        CKCAL = 1'b0;
        forever #(CKCAL_HALF) CKCAL = ~CKCAL;
    end

    // DEC high while the delay code is below its target
    assign DEC = comparator_on ? (CODE < TARGET) : 1'bx;

    // CHECKS
    task automatic check(input string label);
        logic [7:0] outputs;
        int count;

        outputs = {CODE, RESEN, CMPEN, DONE};
        count = 0;
        for (int i = 0; i < 8; i++) begin
            if ($isunknown(outputs[i])) count++;
        end
        checks++;
        unknowns += count;
        if (count == 0 && outputs !== 8'b0) begin
            mismatches++;
            $display("mismatch at %s: CODE=%b RESEN=%b CMPEN=%b DONE=%b", label, CODE, RESEN, CMPEN, DONE);
        end
        $display("check %s at %.1f ns: %0d unknown", label, $realtime, count);
    endtask

    task automatic reset_and_check(input string label);
        $display("before %s reset: CODE=%b RESEN=%b CMPEN=%b DONE=%b", label, CODE, RESEN, CMPEN, DONE);
        RSTN = 1'b0;
        comparator_on = 1'b0;

        // Check before the next CKCAL edge, so that only an asynchronous reset passes.
        #0.2;
        check({label, ", reset edge"});
        #20.8;
        check({label, ", in reset"});
        RSTN = 1'b1;
        #5;
        check({label, ", after release"});
        comparator_on = 1'b1;
    endtask

    // SEQUENCE
    initial begin
        RSTN = 1'bx;
        #10;
        clock_on = 1'b1;
        #10.3;
        reset_and_check("power-up");

        @(posedge CMPEN);
        #23.7;
        reset_and_check("mid-search");

        @(posedge DONE);
        #40.1;
        reset_and_check("hold");

        $display("checks = %0d", checks);
        $display("reset_mismatches = %0d", mismatches);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset test finished");
        $finish;
    end

    // WATCHDOG
    initial begin
        #(TIMEOUT);
        $display("reset test timed out at %.1f ns", $realtime);
        $finish;
    end

endmodule
