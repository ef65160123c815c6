// Self-checking testbench of march_bist against the macro's behavioural model.

`timescale 1ns / 1ps

module march_bist_tb;

    localparam realtime PERIOD      = 10.0;
    localparam int      OPERATIONS  = 2560;
    localparam int      MAX_CYCLES  = 3000; // from start; the run needs 2,561
    localparam int      MAX_LEAD    = 2;    // idle cycles allowed between start and the first operation
    localparam int      MAX_REPORTS = 10;
    localparam int      HOLD_CYCLES = 16;   // after done, with idle reads

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       done;
    logic       pass;
    logic [3:0] ra;
    logic [3:0] ca;
    logic       we;
    logic       din;
    logic       dout;

    march_bist dut (
        .clk(clk), .rst_n(rst_n), .start(start), .done(done), .pass(pass),
        .ra(ra), .ca(ca), .we(we), .din(din), .dout(dout)
    );

    sram256_behav macro (
        .CLK(clk), .RA(ra), .CA(ca), .WE(we), .DIN(din), .DOUT(dout)
    );

    // REFERENCE SEQUENCE
    bit         ref_write [0:OPERATIONS-1];
    bit         ref_data  [0:OPERATIONS-1];
    bit   [7:0] ref_address [0:OPERATIONS-1];

    task automatic build_reference();
        int count;
        int address;
        count = 0;
        // up to two operations an element, each as (write, data)
        for (int element = 0; element < 6; element++) begin
            bit down;
            int steps;
            bit first_write, first_data, second_write, second_data;
            down = (element == 3) || (element == 4);
            steps = (element == 0 || element == 5) ? 1 : 2;
            case (element)
                0: begin first_write = 1; first_data = 0; end
                1: begin first_write = 0; first_data = 0; second_write = 1; second_data = 1; end
                2: begin first_write = 0; first_data = 1; second_write = 1; second_data = 0; end
                3: begin first_write = 0; first_data = 0; second_write = 1; second_data = 1; end
                4: begin first_write = 0; first_data = 1; second_write = 1; second_data = 0; end
                default: begin first_write = 0; first_data = 0; end
            endcase
            for (int step = 0; step < 256; step++) begin
                address = down ? 255 - step : step;
                ref_write[count] = first_write;
                ref_data[count] = first_data;
                ref_address[count] = address;
                count++;
                if (steps == 2) begin
                    ref_write[count] = second_write;
                    ref_data[count] = second_data;
                    ref_address[count] = address;
                    count++;
                end
            end
        end
        if (count != OPERATIONS)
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
        else if (operation < OPERATIONS && (operation > 0 || we)) begin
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
    // pass must fall at exactly the edge that judges the first read that
    // differed, and done must rise at the edge that judges the last operation.
    always @(posedge clk) if (armed) begin
        #(PERIOD / 4);
        if (!done_seen) begin
            if (judge_cycle >= 0 && cycle - 1 >= judge_cycle) begin
                if (pass !== 1'b0)
                    error($sformatf("pass is %b after a read that differed", pass));
            end else if (pass !== 1'b1) begin
                error($sformatf("pass is %b with no read that differed", pass));
            end
        end
        if (done === 1'b1 && !done_seen) begin
            done_seen = 1'b1;
            pass_at_done = pass;
            if (operation != OPERATIONS || cycle - 1 != first_cycle + OPERATIONS)
                error($sformatf("done rose at cycle %0d after %0d operations", cycle - 1, operation));
        end else if (done !== 1'b0 && !done_seen) begin
            error($sformatf("done is %b", done));
        end
    end

    // RUN
    task automatic count_unknown_outputs();
        int unknown;
        logic [11:0] outputs;
        outputs = {done, pass, ra, ca, we, din};
        unknown = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index])) unknown++;
        $display("BIST RESET bits=%0d unknown=%0d", $bits(outputs), unknown);
    endtask

    int addresses;

    initial begin
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "no +case");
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

        // Power-up: every register of the controller is unknown until the reset.
        rst_n = 1'b0;
        start = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        if (reset_test) begin
            count_unknown_outputs();
            $display("BIST END");
            $finish;
        end
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // start is driven a quarter period after an edge and taken at the next.
        #(PERIOD / 4) start = 1'b1;
        @(posedge clk);
        #(PERIOD / 4);
        armed = 1'b1;
        start = 1'b0;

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

        // A new start clears done and sets pass at the edge that takes it.
        armed = 1'b0;
        start = 1'b1;
        @(posedge clk);
        #(PERIOD / 4);
        start = 1'b0;
        if (done !== 1'b0 || pass !== 1'b1)
            error($sformatf("done=%b pass=%b after a new start", done, pass));

        addresses = 0;
        foreach (written[address])
            if (written[address] && read[address]) addresses++;
        $display("BIST CASE %s kind=%s macro_faults=%0d ops=%0d errors=%0d addresses=%0d done=%b pass=%b",
                 case_name, faulty ? "fault" : "clean", macro.failmap_cells, operation, errors, addresses,
                 done_seen, pass_at_done);
        if (faulty && pass_at_done !== 1'b0)
            $display("BIST MISS %s", case_name);
        $display("BIST END");
        $finish;
    end

endmodule
