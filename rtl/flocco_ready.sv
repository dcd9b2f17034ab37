// Clock-ready logic of FLOCCO, on the gated rail vddl.
// A three-bit counter and a ready flop count the rising edges of ck after rst_n is released,
// and rdy is set on the eighth edge, after which the counter holds. A clock-gate latch that is
// transparent while ck is low samples rdy, so gck carries ck from the ninth rising edge on and
// never a runt pulse. An asserted rst_n clears the counter, rdy and the latch asynchronously.
module flocco_ready (
    input  logic ck,
    input  logic rst_n,
    output logic gck,
    output logic rdy
);

    logic [2:0] count;
    logic       enable;

    // edge counter, stops at the terminal count
    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) begin
            count <= 3'd0;
            rdy   <= 1'b0;
        end else if (!rdy) begin
            count <= count + 3'd1;
            rdy   <= &count;
        end
    end

    // clock gate
    always_latch begin
        if (!rst_n)
            enable <= 1'b0;
        else if (!ck)
            enable <= rdy;
    end

    assign gck = ck & enable;

endmodule
