// March C- self-test controller for the sram256 macro.

module march_bist (
    input  logic       clk,
    input  logic       rst_n, // asynchronous assert, released synchronously to clk
    input  logic       start,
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
    // 0 up (w0), 1 up (r0,w1), 2 up (r1,w0), 3 down (r0,w1), 4 down (r1,w0), 5 up (r0)
    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    logic [2:0] element;
    logic       second;   // second operation of a two-operation element
    logic [7:0] address;  // 16 * row + column
    logic       running;

    logic descending;
    logic two_operations;
    logic is_write;
    logic data;
    logic final_address;
    logic last_operation;

    always_comb begin
        descending     = (element == 3'd3) || (element == 3'd4);
        two_operations = (element != 3'd0) && (element != LAST_ELEMENT);
        is_write       = (element == 3'd0) || second;

        // The read of an element expects the value that its write leaves
        // behind in the element before.
        case (element)
            3'd0:    data = 1'b0;
            3'd1:    data = second;
            3'd2:    data = !second;
            3'd3:    data = second;
            3'd4:    data = !second;
            default: data = 1'b0;
        endcase

        final_address  = descending ? (address == 8'd0) : (address == 8'd255);
        last_operation = (element == LAST_ELEMENT) && final_address;
    end

    // SEQUENCER
    logic start_seen;   // start of the cycle before, for its rising edge
    logic judging;      // an operation of the run is still in the pipeline
    logic idle;

    assign idle = !running && !judging;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            running    <= 1'b0;
            element    <= 3'd0;
            second     <= 1'b0;
            address    <= 8'd0;
        end else begin
            start_seen <= start;

            if (start && !start_seen && idle) begin
                running <= 1'b1;
                element <= 3'd0;
                second  <= 1'b0;
                address <= 8'd0;
            end else if (running) begin
                if (two_operations && !second) begin
                    second <= 1'b1;
                end else begin
                    second <= 1'b0;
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
    // it is compared one rising edge later still.
    logic check;         // the operation at the macro is a read of the run
    logic expected;
    logic check_last;    // the operation at the macro is the last of the run

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            judging    <= 1'b0;
            check      <= 1'b0;
            expected   <= 1'b0;
            check_last <= 1'b0;
            done       <= 1'b0;
            pass       <= 1'b0;
        end else begin
            judging    <= running;
            check      <= running && !is_write;
            expected   <= data;
            check_last <= running && last_operation;

            if (start && !start_seen && idle) begin
                done <= 1'b0;
                pass <= 1'b1;
            end else begin
                // Written as logic rather than an if, so that an unknown DOUT
                // in simulation makes pass unknown instead of leaving it set.
                pass <= pass && !(check && (dout ^ expected));
                if (check_last)
                    done <= 1'b1;
            end
        end
    end

endmodule
