// Self-checking testbench of trim_reg: the production trim search run through the register
`timescale 1ns / 1ps

module trim_reg_tb;

    localparam real PERIOD = 50.0;
    localparam real TARGET_DB = -3.0103;
    localparam real F_REF = 1.0e3;
    localparam real F_TEST = 1.0e6;
    localparam int TOP_CODE = 31;
    localparam int MID_CODE = 16;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'b1;
    logic trim_we = 1'b0;
    logic [4:0] data = 5'd0;
    wire [4:0] trim;

    int checks = 0;
    int failures = 0;
    int dies = 0;

    trim_reg dut (
        .clk(clk),
        .rst_n(rst_n),
        .trim_we(trim_we),
        .data(data),
        .trim(trim)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // Check bookkeeping
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // The code on the pins, trim0 the LSB; -1 when any pin is x or z
    function automatic int pin_code();
        int code = 0;
        for (int pin = 0; pin < 5; pin++) begin
            if (trim[pin] !== 1'b0 && trim[pin] !== 1'b1)
                return -1;
            code += int'(trim[pin]) << pin;
        end
        return code;
    endfunction

    // Behavioural filter: fc(code) = fc16 (40 + code) / 56, second-order Butterworth magnitude
    function automatic real gain(input real fc, input real freq);
        return 1.0 / $sqrt(1.0 + $pow(freq / fc, 4.0));
    endfunction

    function automatic real ratio_db(input real fc16, input int code);
        real fc = fc16 * (40.0 + code) / 56.0;
        return 20.0 * $log10(gain(fc, F_TEST)) - 20.0 * $log10(gain(fc, F_REF));
    endfunction

    // Tester write: data and trim_we set after a falling edge, loaded on the next rising edge
    task automatic load(input int code);
        @(negedge clk);
        data = code[4:0];
        trim_we = 1'b1;
        @(posedge clk);
        #1;
        check(pin_code() == code, $sformatf("load of code %0d: register holds %0d", code, pin_code()));
        @(negedge clk);
        trim_we = 1'b0;
        data = ~code[4:0];
    endtask

    // Hold: trim_we low for several edges while data changes every half period
    task automatic hold(input int cycles);
        int held = pin_code();
        repeat (cycles) begin
            @(posedge clk);
            data = $urandom;
            #1;
            check(pin_code() == held, $sformatf("hold of %0d with trim_we low: register holds %0d", held, pin_code()));
            @(negedge clk);
            data = $urandom;
        end
    endtask

    // The trim procedure as the tester runs it: five decisions MSB first from 16, then c
    // against c + 1 (the nearer to the target kept, a tie keeps c), out of range at 0 or 31.
    // The tester measures through the register, so after the search it writes the chosen code
    // again: without that write the register keeps the last code tried.
    task automatic trim_die(input string name, input real fc16, input string want_status,
                            input int want_code, input int want_last);
        real ratio [32];
        bit measured [32];
        int code = 0;
        int trial;
        int last = -1;
        int chosen;
        string status = "trimmed";
        real low_off, high_off;

        dies++;
        foreach (measured[index]) measured[index] = 1'b0;

        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            trial = code | (1 << bit_index);
            load(trial);
            ratio[trial] = ratio_db(fc16, pin_code());
            measured[trial] = 1'b1;
            last = trial;
            if (ratio[trial] < TARGET_DB)
                code = trial;
        end

        if (code == TOP_CODE) begin
            status = "top";
            chosen = TOP_CODE;
        end else begin
            if (code == 0 && !measured[0]) begin
                load(0);
                ratio[0] = ratio_db(fc16, pin_code());
                measured[0] = 1'b1;
                last = 0;
            end
            if (code == 0 && ratio[0] > TARGET_DB) begin
                status = "bottom";
                chosen = 0;
            end else begin
                low_off = ratio[code] - TARGET_DB;
                high_off = ratio[code + 1] - TARGET_DB;
                if (low_off < 0.0) low_off = -low_off;
                if (high_off < 0.0) high_off = -high_off;
                chosen = (high_off < low_off) ? code + 1 : code;
            end
        end

        check(pin_code() == last, $sformatf("%s: before the final write the register holds %0d, last code tried %0d",
                                            name, pin_code(), last));

        // Final write and read-back; an out-of-range die gets the end code nearest the target
        load(chosen);
        check(pin_code() == chosen, $sformatf("%s: read-back %0d after writing %0d", name, pin_code(), chosen));
        hold(3);
        check(pin_code() == chosen, $sformatf("%s: register holds %0d after the hold, chosen %0d", name, pin_code(), chosen));

        check(status == want_status, $sformatf("%s: outcome %s, expected %s", name, status, want_status));
        check(chosen == want_code, $sformatf("%s: chosen code %0d, expected %0d", name, chosen, want_code));
        check(last == want_last, $sformatf("%s: last code tried %0d, expected %0d", name, last, want_last));
        $display("die %s fc16 = %.4f MHz: %s, chosen %0d, last tried %0d, register %0d",
                 name, fc16 / 1.0e6, status, chosen, last, pin_code());
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);
        // Power-up reset with the clock stopped: asynchronous, so code 16 appears without an edge
        #(PERIOD);
        rst_n = 1'b0;
        #1;
        check(pin_code() == MID_CODE, $sformatf("reset with the clock stopped: register holds %0d", pin_code()));
        #(PERIOD);
        rst_n = 1'b1;
        #(PERIOD);
        check(pin_code() == MID_CODE, $sformatf("after reset release: register holds %0d", pin_code()));

        clock_on = 1'b1;
        hold(4);

        // Every code once, then a hold
        for (int code = 0; code <= TOP_CODE; code++)
            load(code);
        hold(4);

        // Dies: table columns are name, fc16, outcome, chosen code, last code tried
        trim_die("tt",          1.077e6, "trimmed", 12, 11);
        trim_die("ss",          0.949e6, "trimmed", 19, 19);
        trim_die("ff",          1.244e6, "trimmed",  5,  5);
        trim_die("chosen6",     1.211e6, "trimmed",  6,  7);
        trim_die("chosen8",     1.173e6, "trimmed",  8,  7);
        trim_die("too_slow",    0.700e6, "top",     31, 31);
        trim_die("too_fast",    1.450e6, "bottom",   0,  0);

        // Reset in mid-operation: asserted between edges with the clock running and a write
        // pending, held over three edges, released on a falling edge
        load(5);
        @(posedge clk);
        #(PERIOD / 4);
        data = 5'd9;
        trim_we = 1'b1;
        rst_n = 1'b0;
        #1;
        check(pin_code() == MID_CODE, $sformatf("reset between edges: register holds %0d", pin_code()));
        repeat (3) begin
            @(posedge clk);
            #1;
            check(pin_code() == MID_CODE, $sformatf("write during reset: register holds %0d", pin_code()));
        end
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        check(pin_code() == 9, $sformatf("first write after reset: register holds %0d", pin_code()));
        @(negedge clk);
        trim_we = 1'b0;
        hold(2);

        $display("dies = %0d", dies);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("trim_reg_tb done");
        $finish;
    end

    initial begin
        #1ms;
        $display("trim_reg_tb watchdog: the bench did not finish");
        $finish;
    end

endmodule
