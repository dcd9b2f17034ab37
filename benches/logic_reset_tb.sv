// Reset test of flocco_ready in Icarus: unknown outputs from power-up, through reset and after it
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real HALF = 5.0;
    localparam int  CASES = 3;
    localparam int  RDY_LIMIT = 12;

    // copies asserted with ck low, high and unknown
    logic [CASES-1:0] ck;
    logic [CASES-1:0] rst_n;
    logic [CASES-1:0] gck;
    logic [CASES-1:0] rdy;
    logic [CASES-1:0] watched = '0;
    int               failures = 0;

    for (genvar index = 0; index < CASES; index++) begin : copy
        flocco_ready dut (.ck(ck[index]), .rst_n(rst_n[index]), .gck(gck[index]), .rdy(rdy[index]));
    end

    // X or Z on an output while watched
    initial begin
        #0.1;
        forever begin
            for (int index = 0; index < CASES; index++) begin
                if (watched[index] && $isunknown(gck[index])) begin
                    failures++;
                    $display("%0.1f ns: gck of the ck %s case is %b", $realtime, name(index), gck[index]);
                end
                if (watched[index] && $isunknown(rdy[index])) begin
                    failures++;
                    $display("%0.1f ns: rdy of the ck %s case is %b", $realtime, name(index), rdy[index]);
                end
            end
            #0.5;
        end
    end

    function automatic string name(int index);
        return index == 0 ? "low" : index == 1 ? "high" : "unknown";
    endfunction

    function automatic logic level(int index);
        return index == 0 ? 1'b0 : index == 1 ? 1'b1 : 1'bx;
    endfunction

    // ck running from low after the release, until rdy and two cycles more
    task automatic run_to_ready(int index);
        int cycles = 0;
        ck[index] = 1'b0;
        #HALF rst_n[index] = 1'b1;
        while (rdy[index] !== 1'b1 && cycles < RDY_LIMIT) begin
            #HALF ck[index] = 1'b1;
            #HALF ck[index] = 1'b0;
            cycles++;
        end
        if (rdy[index] !== 1'b1) begin
            failures++;
            $display("%0.1f ns: rdy of the ck %s case not set after %0d cycles", $realtime, name(index), cycles);
        end
        repeat (2) begin
            #HALF ck[index] = 1'b1;
            #HALF ck[index] = 1'b0;
        end
        watched[index] = 1'b0;
    endtask

    // reset asserted with ck at its case's level, held, then released
    task automatic reset_and_run(int index);
        #HALF ck[index] = level(index);
        #HALF rst_n[index] = 1'b0;
        watched[index] = 1'b1;
        #(4 * HALF);
        run_to_ready(index);
    endtask

    // Each copy starts from power-up with ck and rst_n unknown, and is reset twice.
    // The second reset lands on a running counter with rdy set.
    for (genvar index = 0; index < CASES; index++) begin : stimulus
        initial begin
            #(3 * HALF);
            reset_and_run(index);
            reset_and_run(index);
        end
    end

    initial begin
        #2000;
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
