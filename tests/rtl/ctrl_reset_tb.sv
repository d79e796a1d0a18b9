// Reset test of ctrl: no unknown output once reset has been asserted.

`timescale 1ns / 1ps

module ctrl_reset_tb;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic range_sel = 1'bx;
    logic chop_en = 1'bx;
    logic hi_on, lo_off, chop;

    ctrl dut (.*);

    // SAMPLING
    // Outputs are sampled every 10 ns from the first assertion of reset.
    integer unknowns = 0;
    integer samples = 0;
    logic   armed = 1'b0;

    always #10
        if (armed) begin
            samples = samples + 1;
            if ((^{hi_on, lo_off, chop}) === 1'bx) begin
                unknowns = unknowns + 1;
                if (unknowns <= 20)
                    $display("UNKNOWN at %t: hi_on %b, lo_off %b, chop %b, rst_n %b",
                             $realtime, hi_on, lo_off, chop, rst_n);
            end
        end

    // STIMULUS
    integer seed = 4321;

    function automatic logic any_level();
        case ($urandom(seed) % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic known_level();
        return $urandom(seed) % 2;
    endfunction

    task automatic run_clock(input integer count, input logic inputs_known);
        repeat (count) begin
            #62 clk = 1'b1;
            #63 clk = 1'b0;
            range_sel = inputs_known ? known_level() : any_level();
            chop_en = inputs_known ? known_level() : any_level();
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset with the clock and every input unknown
        #20 rst_n = 1'b0;
        #3 armed = 1'b1;
        #200;

        // reset held while the clock runs and the inputs take any level
        clk = 1'b0;
        run_clock(40, 1'b0);

        // released into known, toggling inputs
        rst_n = 1'b1;
        run_clock(400, 1'b1);

        // asserted again in mid-cycle with unknown inputs, then released
        #30 rst_n = 1'b0;
        run_clock(20, 1'b0);
        rst_n = 1'b1;
        run_clock(400, 1'b1);

        // short reset pulses at random points of the cycle
        repeat (20) begin
            #($urandom(seed) % 120) rst_n = 1'b0;
            #(1 + $urandom(seed) % 200) rst_n = 1'b1;
            run_clock(60, 1'b1);
        end

        // the clock stops unknown inside reset
        rst_n = 1'b0;
        #40 clk = 1'bx;
        #500 clk = 1'b0;
        rst_n = 1'b1;
        run_clock(200, 1'b1);

        armed = 1'b0;
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        if (samples < 10000)
            $fatal(1, "too few samples");
        if (unknowns > 0)
            $fatal(1, "ctrl_reset_tb failed");
        $finish;
    end

endmodule
