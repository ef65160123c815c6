// Self-checking testbench of march_bist against the macro's behavioural model.

`timescale 1ns / 1ps

module march_bist_tb;

    localparam realtime PERIOD      = 10.0;
    localparam int      MAX_OPERATIONS = 5632;
    localparam int      MAX_CYCLES  = 6000; // from start; March SS needs 5,633
    localparam int      MAX_LEAD    = 2;    // idle cycles allowed between start and the first operation
    localparam int      MAX_REPORTS = 10;
    localparam int      HOLD_CYCLES = 16;   // after done, with idle reads

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       mode;
    logic       done;
    logic       pass;
    logic [3:0] ra;
    logic [3:0] ca;
    logic       we;
    logic       din;
    logic       dout;

    march_bist dut (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .done(done), .pass(pass),
        .ra(ra), .ca(ca), .we(we), .din(din), .dout(dout)
    );

    sram256_behav macro (
        .CLK(clk), .RA(ra), .CA(ca), .WE(we), .DIN(din), .DOUT(dout)
    );

    // REFERENCE SEQUENCE
    // Each element as its direction and its operations at one address,
    // written out as in the literature: "w0", "r1" and so on.
    int         test_mode;
    int         operations;
    bit         ref_write [0:MAX_OPERATIONS-1];
    bit         ref_data  [0:MAX_OPERATIONS-1];
    bit   [7:0] ref_address [0:MAX_OPERATIONS-1];

    task automatic build_reference();
        string elements [0:5];
        bit    down [0:5];
        int    count;
        int    address;
        if (test_mode == 0) begin
            elements = '{"w0", "r0w1", "r1w0", "r0w1", "r1w0", "r0"};
            operations = 2560;
        end else begin
            elements = '{"w0", "r0r0w0r0w1", "r1r1w1r1w0", "r0r0w0r0w1", "r1r1w1r1w0", "r0"};
            operations = 5632;
        end
        down = '{0, 0, 0, 1, 1, 0};
        count = 0;
        for (int element = 0; element < 6; element++) begin
            string operations_of;
            // Icarus gives an element of a string array the wrong len(), so
            // each element is copied out first.
            operations_of = elements[element];
            for (int step = 0; step < 256; step++) begin
                address = down[element] ? 255 - step : step;
                for (int position = 0; position < operations_of.len(); position += 2) begin
                    ref_write[count] = operations_of[position] == "w";
                    ref_data[count] = operations_of[position + 1] == "1";
                    ref_address[count] = address;
                    count++;
                end
            end
        end
        if (count != operations)
            $fatal(1, "reference holds %0d operations", count);
    endtask

    // CLOCK
    initial clk = 1'b0;
    always #(PERIOD / 2) clk = !clk;

    // MONITOR
    // Every rising edge is one access of the macro. The run's operations are
    // those from the first one after start, which must follow within MAX_LEAD
    // cycles; every access outside them must be a read.
    string case_name;
    bit    faulty;
    bit    reset_test;
    int    errors;
    int    reports;
    int    cycle;          // rising edges since start
    bit    armed;          // start has been given
    int    operation;      // operations of the run seen so far
    int    first_cycle;    // cycle of the first operation
    int    judge_cycle;    // first cycle at which a read that differed was judged
    bit    written [0:255];
    bit    read    [0:255];
    logic  pending_check;  // the access of the edge before was a read of the run
    logic  pending_data;
    bit    done_seen;
    logic  pass_at_done;

    task automatic error(input string message);
        errors++;
        if (reports < MAX_REPORTS)
            $display("BIST FAIL %s cycle %0d: %s", case_name, cycle, message);
        reports++;
    endtask

    always @(posedge clk) if (armed) begin
        // The read of the edge before is judged at this edge.
        if (pending_check === 1'b1 && dout !== pending_data && judge_cycle < 0)
            judge_cycle = cycle;

        // Outputs settle after the edge, so they are sampled just before it.
        pending_check = 1'b0;
        if ($isunknown({ra, ca, we, din}))
            error($sformatf("unknown macro input ra=%b ca=%b we=%b din=%b", ra, ca, we, din));
        else if (operation < operations && (operation > 0 || we)) begin
            if (operation == 0)
                first_cycle = cycle;
            if (we !== ref_write[operation] || (we && din !== ref_data[operation])
                    || {ra, ca} !== ref_address[operation])
                error($sformatf("operation %0d is %s%0d at %0d, expected %s%0d at %0d", operation,
                                we ? "w" : "r", din, {ra, ca}, ref_write[operation] ? "w" : "r",
                                ref_data[operation], ref_address[operation]));
            if (we) written[{ra, ca}] = 1'b1;
            else    read[{ra, ca}] = 1'b1;
            if (!we) begin
                pending_check = 1'b1;
                pending_data = ref_data[operation];
            end
            operation++;
        end else if (we) begin
            error($sformatf("write at %0d outside the run", {ra, ca}));
        end
        if (operation == 0 && cycle > MAX_LEAD)
            error("no operation within the lead");
        cycle++;
    end

    // JUDGEMENT
    // pass must stay low through the run and rise with done exactly when no
    // read differed, and done must rise at the edge that judges the last
    // operation.
    always @(posedge clk) if (armed) begin
        #(PERIOD / 4);
        if (done === 1'b1 && !done_seen) begin
            done_seen = 1'b1;
            pass_at_done = pass;
            if (pass !== (judge_cycle < 0))
                error($sformatf("pass is %b at done, %s", pass,
                                judge_cycle < 0 ? "with every read right" : "after a read that differed"));
            if (operation != operations || cycle - 1 != first_cycle + operations)
                error($sformatf("done rose at cycle %0d after %0d operations", cycle - 1, operation));
        end else if (!done_seen) begin
            if (done !== 1'b0)
                error($sformatf("done is %b", done));
            if (pass !== 1'b0)
                error($sformatf("pass is %b before done", pass));
        end
    end

    // RUN
    // From reset until a run, done, pass and every macro input are 0: the
    // controller reads address 0.
    function automatic int unknown_outputs();
        logic [11:0] outputs;
        outputs = {done, pass, ra, ca, we, din};
        unknown_outputs = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index])) unknown_outputs++;
    endfunction

    function automatic int high_outputs();
        logic [11:0] outputs;
        outputs = {done, pass, ra, ca, we, din};
        high_outputs = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] === 1'b1) high_outputs++;
    endfunction

    localparam int RELEASED_CYCLES = 4;

    int addresses;

    initial begin
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "no +case");
        if (!$value$plusargs("mode=%d", test_mode) || (test_mode != 0 && test_mode != 1))
            $fatal(1, "no +mode of 0 or 1");
        faulty = !$test$plusargs("clean");
        reset_test = $test$plusargs("reset_test");
        build_reference();
        errors = 0;
        reports = 0;
        armed = 1'b0;
        cycle = 0;
        operation = 0;
        first_cycle = -1;
        judge_cycle = -1;
        done_seen = 1'b0;
        foreach (written[address]) begin
            written[address] = 1'b0;
            read[address] = 1'b0;
        end

        // Power-up: every register of the controller is unknown until the
        // reset, and mode is left unknown until start so that any use of it
        // outside start shows.
        rst_n = 1'b0;
        start = 1'b0;
        mode = 1'bx;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        if (reset_test) begin
            int unknown;
            int high;
            int released_unknown;
            unknown = unknown_outputs();
            high = high_outputs();
            released_unknown = 0;
            rst_n = 1'b1;
            repeat (RELEASED_CYCLES) begin
                @(posedge clk);
                #(PERIOD / 4);
                if (unknown_outputs() > released_unknown)
                    released_unknown = unknown_outputs();
                high += high_outputs();
            end
            $display("BIST RESET bits=%0d unknown=%0d released_unknown=%0d high=%0d",
                     12, unknown, released_unknown, high);
            $display("BIST END");
            $finish;
        end
        rst_n = 1'b1;
        repeat (2) begin
            @(posedge clk);
            #(PERIOD / 4);
            if (unknown_outputs() != 0 || high_outputs() != 0)
                error($sformatf("done=%b pass=%b ra=%b ca=%b we=%b din=%b before start",
                                done, pass, ra, ca, we, din));
        end

        // start and mode are driven a quarter period after an edge and taken
        // at the next. mode then takes the other test, which the run must
        // ignore.
        start = 1'b1;
        mode = test_mode[0];
        @(posedge clk);
        #(PERIOD / 4);
        armed = 1'b1;
        start = 1'b0;
        mode = !test_mode[0];

        while (!done_seen && cycle < MAX_CYCLES)
            @(posedge clk);
        if (!done_seen) begin
            $display("BIST TIMEOUT %s after %0d cycles", case_name, cycle);
            $fatal(1, "timeout");
        end
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #(PERIOD / 4);
            if (done !== 1'b1 || pass !== pass_at_done)
                error($sformatf("done=%b pass=%b do not hold", done, pass));
        end

        // A new start clears done and pass at the edge that takes it.
        armed = 1'b0;
        start = 1'b1;
        @(posedge clk);
        #(PERIOD / 4);
        start = 1'b0;
        if (done !== 1'b0 || pass !== 1'b0)
            error($sformatf("done=%b pass=%b after a new start", done, pass));

        addresses = 0;
        foreach (written[address])
            if (written[address] && read[address]) addresses++;
        $display("BIST CASE %s mode=%0d kind=%s macro_faults=%0d ops=%0d errors=%0d addresses=%0d done=%b pass=%b",
                 case_name, test_mode, faulty ? "fault" : "clean", macro.failmap_cells, operation, errors, addresses,
                 done_seen, pass_at_done);
        if (faulty && pass_at_done !== 1'b0)
            $display("BIST MISS %s", case_name);
        $display("BIST END");
        $finish;
    end

endmodule
