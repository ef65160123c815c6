// March self-test controller for the sram256 macro, with March C- and March SS.

module march_bist (
    input  logic       clk,
    input  logic       rst_n, // asynchronous assert, released synchronously to clk
    input  logic       start,
    input  logic       mode,  // 0 March C-, 1 March SS; taken with start
    output logic       done,
    output logic       pass,
    output logic [3:0] ra,
    output logic [3:0] ca,
    output logic       we,
    output logic       din,
    input  logic       dout
);

    // Every rising edge of the macro's clock starts an access, so the controller
    // issues exactly one operation a cycle. The sequencer runs on the rising edge
    // and the macro's inputs are launched from the falling edge, which keeps them
    // stable for half a period before and after the edge at which the macro
    // closes its input latches, with room for skew between the two clock pins.

    // ELEMENTS
    // Both tests share the order and direction of their six elements:
    //   0 up (w0), 1 up (b=0), 2 up (b=1), 3 down (b=0), 4 down (b=1), 5 up (r0)
    // where the middle elements are (rb,w!b) in March C- and
    // (rb,rb,wb,rb,w!b) in March SS.
    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    logic       march_ss;  // test of the run, taken at start
    logic [2:0] element;
    logic [2:0] step;      // operation within the element at one address
    logic [7:0] address;   // 16 * row + column
    logic       running;

    logic descending;
    logic middle;
    logic background;
    logic [2:0] last_step;
    logic is_write;
    logic data;
    logic final_address;
    logic last_operation;

    always_comb begin
        descending = (element == 3'd3) || (element == 3'd4);

        // The reads of an element expect the value that the element before
        // leaves behind.
        case (element)
            3'd0:    background = 1'b0;
            3'd1:    background = 1'b0;
            3'd2:    background = 1'b1;
            3'd3:    background = 1'b0;
            3'd4:    background = 1'b1;
            default: background = 1'b0;
        endcase

        middle    = (element != 3'd0) && (element != LAST_ELEMENT);
        last_step = !middle ? 3'd0 : march_ss ? 3'd4 : 3'd1;

        is_write = (element == 3'd0) || (middle && (step == last_step || (march_ss && step == 3'd2)));
        data     = (middle && step == last_step) ? !background : background;

        final_address  = descending ? (address == 8'd0) : (address == 8'd255);
        last_operation = (element == LAST_ELEMENT) && final_address;
    end

    // SEQUENCER
    logic start_seen;   // start of the cycle before, for its rising edge
    logic judging;      // an operation of the run is still in the pipeline
    logic idle;
    logic begin_run;

    assign idle      = !running && !judging;
    assign begin_run = start && !start_seen && idle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            march_ss   <= 1'b0;
            running    <= 1'b0;
            element    <= 3'd0;
            step       <= 3'd0;
            address    <= 8'd0;
        end else begin
            start_seen <= start;

            if (begin_run) begin
                march_ss <= mode;
                running  <= 1'b1;
                element  <= 3'd0;
                step     <= 3'd0;
                address  <= 8'd0;
            end else if (running) begin
                if (step != last_step) begin
                    step <= step + 3'd1;
                end else begin
                    step <= 3'd0;
                    if (last_operation) begin
                        running <= 1'b0;
                        element <= 3'd0;
                        address <= 8'd0;
                    end else if (final_address) begin
                        element <= element + 3'd1;
                        // elements 3 and 4 start from the top
                        address <= (element == 3'd2 || element == 3'd3) ? 8'd255 : 8'd0;
                    end else if (descending) begin
                        address <= address - 8'd1;
                    end else begin
                        address <= address + 8'd1;
                    end
                end
            end
        end
    end

    // MACRO INPUTS
    // Between runs the controller issues reads of address 0, which change
    // nothing in the array.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ra  <= 4'd0;
            ca  <= 4'd0;
            we  <= 1'b0;
            din <= 1'b0;
        end else begin
            ra  <= running ? address[7:4] : 4'd0;
            ca  <= running ? address[3:0] : 4'd0;
            we  <= running && is_write;
            din <= running && data;
        end
    end

    // JUDGEMENT
    // The macro takes an operation at the rising edge after it was sequenced,
    // and the read's DOUT settles within the access time after that edge, so
    // it is compared one rising edge later still. The last operation of both
    // tests is a read, so its comparison falls on the edge that raises done
    // and is folded into pass there.
    logic check;         // the operation at the macro is a read of the run
    logic expected;
    logic check_last;    // the operation at the macro is the last of the run
    logic failed;        // a read of the run has differed
    logic differs;

    // Written as logic rather than an if, so that an unknown DOUT in
    // simulation makes failed and pass unknown instead of leaving pass set.
    assign differs = check && (dout ^ expected);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            judging    <= 1'b0;
            check      <= 1'b0;
            expected   <= 1'b0;
            check_last <= 1'b0;
            failed     <= 1'b0;
            done       <= 1'b0;
            pass       <= 1'b0;
        end else begin
            judging    <= running;
            check      <= running && !is_write;
            expected   <= data;
            check_last <= running && last_operation;

            if (begin_run) begin
                failed <= 1'b0;
                done   <= 1'b0;
                pass   <= 1'b0;
            end else begin
                failed <= failed || differs;
                if (check_last) begin
                    done <= 1'b1;
                    pass <= !(failed || differs);
                end
            end
        end
    end

endmodule
