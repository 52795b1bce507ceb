// Reset test of trim_reg: no output may be x or z once reset has been asserted
`timescale 1ns / 1ps

module trim_reg_reset_tb;

    localparam real PERIOD = 50.0;

    // rst_n starts high and falls after time 0, so the register sees a real negedge.
    // data starts unknown, as the tester's pins may be before their first write.
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic trim_we = 1'b0;
    logic [4:0] data = 5'bxxxxx;
    wire [4:0] trim;

    int samples = 0;
    int unknown_outputs = 0;
    int wrong_codes = 0;

    trim_reg dut (
        .clk(clk),
        .rst_n(rst_n),
        .trim_we(trim_we),
        .data(data),
        .trim(trim)
    );

    function automatic int unknown_bits();
        int count = 0;
        for (int pin = 0; pin < 5; pin++)
            if (trim[pin] !== 1'b0 && trim[pin] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic sample(input string where);
        samples++;
        unknown_outputs += unknown_bits();
        if (trim !== 5'd16) begin
            wrong_codes++;
            $display("FAIL at %0t, %s: trim = %b, expected 10000", $time, where, trim);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);
        #(PERIOD / 2);
        $display("before reset: trim = %b (%0d unknown)", trim, unknown_bits());

        // Reset asserted with the clock stopped
        rst_n = 1'b0;
        #1;
        sample("reset asserted, clock stopped");
        #(2 * PERIOD);
        sample("reset held, clock stopped");

        // Released between edges, still no clock
        rst_n = 1'b1;
        #(PERIOD);
        sample("reset released, clock stopped");

        // Clock running with trim_we low and data still unknown
        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            #1;
            sample("clock edge, trim_we low");
            #(PERIOD / 2 - 1) clk = 1'b0;
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("wrong_codes = %0d", wrong_codes);
        $display("trim_reg_reset_tb done");
        $finish;
    end

endmodule
