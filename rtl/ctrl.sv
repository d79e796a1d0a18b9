// Range switch sequencer and chop clock divider for the Puflinear channel.

module ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range_sel,
    input  logic chop_en,
    output logic hi_on,       // closes the range 1 switches
    output logic lo_off,      // opens the range 0 switches
    output logic chop
);

    // RESET SYNCHRONISER
    logic [1:0] reset_stages;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_stages <= 2'b00;
        else
            reset_stages <= {reset_stages[0], 1'b1};

    assign reset_n = reset_stages[1];

    // INPUT SYNCHRONISERS
    logic [1:0] range_stages;
    logic [1:0] chop_stages;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            range_stages <= 2'b00;
            chop_stages  <= 2'b00;
        end else begin
            range_stages <= {range_stages[0], range_sel};
            chop_stages  <= {chop_stages[0], chop_en};
        end

    // RANGE SEQUENCE
    // Both switch pairs are closed while wait_count runs, so a clock that
    // stops here leaves the channel in a valid state. A request that comes
    // during a sequence is taken once wait_count is back to zero.
    logic       target;           // range of the sequence in progress or last done
    logic [1:0] wait_count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            hi_on      <= 1'b0;
            lo_off     <= 1'b0;
            target     <= 1'b0;
            wait_count <= 2'd0;
        end else if (wait_count != 2'd0) begin
            wait_count <= wait_count - 2'd1;
            if (wait_count == 2'd1) begin
                if (target)
                    lo_off <= 1'b1;
                else
                    hi_on <= 1'b0;
            end
        end else if (range_stages[1] != target) begin
            target     <= range_stages[1];
            wait_count <= 2'd2;
            if (range_stages[1])
                hi_on <= 1'b1;
            else
                lo_off <= 1'b0;
        end

    // CHOP DIVIDER
    // A divider count of zero marks the end of a whole chop period, and
    // chop_en is only looked at there.
    logic [4:0] divider;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            divider <= 5'd0;
            chop    <= 1'b0;
        end else if (divider == 5'd0) begin
            if (chop_stages[1]) begin
                divider <= 5'd1;
                chop    <= 1'b1;
            end
        end else begin
            divider <= divider + 5'd1;
            if (divider == 5'd16)
                chop <= 1'b0;
        end

endmodule
