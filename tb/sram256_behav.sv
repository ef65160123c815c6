// Behavioural model of the sram256 macro, with planted memory faults.

`timescale 1ns / 1ps

module sram256_behav #(
    parameter realtime ACCESS_NS = 8.0, // the specification's read access limit
    parameter realtime HOLD_NS   = 1.0  // DOUT unknown from here until the access time
) (
    input  logic       CLK,
    input  logic [3:0] RA,
    input  logic [3:0] CA,
    input  logic       WE,
    input  logic       DIN,
    output logic       DOUT
);

    // FAULT SELECTION
    // +fault=KIND with +victim=ADDRESS and +aggressor=ADDRESS, or +failmap=FILE.
    // For the decoder faults the victim is the faulty address and the
    // aggressor the other cell that it reaches.
    string fault;
    typedef enum int {
        NONE,
        SA0,
        SA1,
        TF_UP,
        TF_DOWN,
        DRDF,
        CFIN_UP,
        CFIN_DOWN,
        CFID_UP_0,
        CFID_UP_1,
        CFID_DOWN_0,
        CFID_DOWN_1,
        CFST_0_0,
        CFST_0_1,
        CFST_1_0,
        CFST_1_1,
        AF_NO_CELL,
        AF_SHARED,
        AF_TWO_CELLS
    } fault_kind_t;

    fault_kind_t kind_of_fault;
    bit          known;
    int    victim;
    int    aggressor;
    string failmap;

    function automatic string name_of(input fault_kind_t kind);
        case (kind)
            NONE: return "none";
            SA0: return "sa0";
            SA1: return "sa1";
            TF_UP: return "tf_up";
            TF_DOWN: return "tf_down";
            DRDF: return "drdf";
            CFIN_UP: return "cfin_up";
            CFIN_DOWN: return "cfin_down";
            CFID_UP_0: return "cfid_up_0";
            CFID_UP_1: return "cfid_up_1";
            CFID_DOWN_0: return "cfid_down_0";
            CFID_DOWN_1: return "cfid_down_1";
            CFST_0_0: return "cfst_0_0";
            CFST_0_1: return "cfst_0_1";
            CFST_1_0: return "cfst_1_0";
            CFST_1_1: return "cfst_1_1";
            AF_NO_CELL: return "af_no_cell";
            AF_SHARED: return "af_shared";
            AF_TWO_CELLS: return "af_two_cells";
            default: return "";
        endcase
    endfunction

    localparam int NO_FAULT     = 0;
    localparam int READ_DISTURB = 1;
    localparam int WRITE_FAIL   = 2;

    logic cells [0:255];
    int   failmap_kind [0:255];  // kind of each cell of the fault map
    int   failmap_cells;

    initial begin
        if (!$value$plusargs("fault=%s", fault))
            fault = "none";
        kind_of_fault = NONE;
        known = 1'b0;
        for (int code = NONE; code <= AF_TWO_CELLS; code++)
            if (fault == name_of(fault_kind_t'(code))) begin
                kind_of_fault = fault_kind_t'(code);
                known = 1'b1;
            end
        if (!known)
            $fatal(1, "sram256_behav: unknown fault %s", fault);
        if (!$value$plusargs("victim=%d", victim))
            victim = 0;
        if (!$value$plusargs("aggressor=%d", aggressor))
            aggressor = 0;
        for (int address = 0; address < 256; address++) begin
            cells[address] = 1'bx;
            failmap_kind[address] = NO_FAULT;
        end
        failmap_cells = 0;
        if ($value$plusargs("failmap=%s", failmap))
            load_failmap(failmap);
        DOUT = 1'bx;
    end

    task automatic load_failmap(input string path);
        int    handle;
        string line;
        int    address;
        string kind;
        int    fields;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "sram256_behav: cannot open %s", path);
        while ($fgets(line, handle) > 0) begin
            if (line[0] == "#")
                continue;
            fields = $sscanf(line, "%d %s", address, kind);
            if (fields <= 0)
                continue;
            if (fields != 2 || address < 0 || address > 255)
                $fatal(1, "sram256_behav: bad fault map line: %s", line);
            if (kind == "read_disturb")
                failmap_kind[address] = READ_DISTURB;
            else if (kind == "write_fail")
                failmap_kind[address] = WRITE_FAIL;
            else
                $fatal(1, "sram256_behav: unknown fault kind %s", kind);
            failmap_cells++;
        end
        $fclose(handle);
    endtask

    // DECODER
    // The cells that an address reaches, as a mask over the victim's own cell
    // and the aggressor's cell; every other address reaches its own cell only.
    task automatic decode(input int address, output bit own, output bit other);
        own = 1'b1;
        other = 1'b0;
        if (address == victim) begin
            case (kind_of_fault)
                AF_NO_CELL:   own = 1'b0;
                AF_SHARED:    begin own = 1'b0; other = 1'b1; end
                AF_TWO_CELLS: other = 1'b1;
                default: ;
            endcase
        end
    endtask

    // CELL ACCESS
    function automatic logic stuck(input int target, input logic value);
        if (target == victim && kind_of_fault == SA0) return 1'b0;
        if (target == victim && kind_of_fault == SA1) return 1'b1;
        return value;
    endfunction

    task automatic write_cell(input int target, input logic value);
        logic stored;
        stored = cells[target];

        if (target == victim && kind_of_fault == TF_UP && stored === 1'b0 && value === 1'b1)
            value = stored;
        if (target == victim && kind_of_fault == TF_DOWN && stored === 1'b1 && value === 1'b0)
            value = stored;
        if (failmap_kind[target] == WRITE_FAIL && (stored === 1'b0 || stored === 1'b1) && value !== stored)
            value = stored;
        cells[target] = stuck(target, value);

        if (target == aggressor && target != victim)
            couple(stored, cells[target]);
        hold_state_coupling();
    endtask

    // An aggressor's transition acts on the victim once; a state coupling
    // holds the victim for as long as the aggressor keeps its state.
    task automatic couple(input logic previous, input logic present);
        bit rise;
        bit fall;
        rise = (previous === 1'b0) && (present === 1'b1);
        fall = (previous === 1'b1) && (present === 1'b0);
        case (kind_of_fault)
            CFIN_UP:     if (rise) cells[victim] = !cells[victim];
            CFIN_DOWN:   if (fall) cells[victim] = !cells[victim];
            CFID_UP_0:   if (rise) cells[victim] = 1'b0;
            CFID_UP_1:   if (rise) cells[victim] = 1'b1;
            CFID_DOWN_0: if (fall) cells[victim] = 1'b0;
            CFID_DOWN_1: if (fall) cells[victim] = 1'b1;
            default: ;
        endcase
    endtask

    task automatic hold_state_coupling();
        case (kind_of_fault)
            CFST_0_0: if (cells[aggressor] === 1'b0) cells[victim] = 1'b0;
            CFST_0_1: if (cells[aggressor] === 1'b0) cells[victim] = 1'b1;
            CFST_1_0: if (cells[aggressor] === 1'b1) cells[victim] = 1'b0;
            CFST_1_1: if (cells[aggressor] === 1'b1) cells[victim] = 1'b1;
            default: ;
        endcase
    endtask

    // A deceptive read-disturb returns the stored value and flips the cell
    // after the read, so only a second read before a write shows it.
    function automatic logic read_cell(input int target);
        logic stored;
        if (target == victim && kind_of_fault == DRDF && (cells[target] === 1'b0 || cells[target] === 1'b1)) begin
            stored = cells[target];
            cells[target] = !stored;
            return stored;
        end
        if (failmap_kind[target] == READ_DISTURB && (cells[target] === 1'b0 || cells[target] === 1'b1))
            cells[target] = !cells[target];
        return stuck(target, cells[target]);
    endfunction

    // ACCESS
    // Two cells on the bitlines of one read fight, and the model returns the
    // AND of both. An address that reaches no cell leaves both bitlines
    // precharged, so the sense amplifier resolves on its offset; the model
    // reads 0.
    logic value;
    int   address;
    bit   own;
    bit   other;

    always @(posedge CLK) begin
        address = 16 * RA + CA;
        if ($isunknown(WE) || (WE && $isunknown({RA, CA}))) begin
            for (int target = 0; target < 256; target++)
                cells[target] = 1'bx;
        end else if (WE) begin
            decode(address, own, other);
            if (own)   write_cell(address, DIN);
            if (other) write_cell(aggressor, DIN);
        end else begin
            if ($isunknown({RA, CA})) begin
                value = 1'bx;
            end else begin
                decode(address, own, other);
                value = 1'b1;
                if (own)   value = value & read_cell(address);
                if (other) value = value & read_cell(aggressor);
                if (!own && !other) value = 1'b0;
            end
            #(HOLD_NS) DOUT = 1'bx;
            #(ACCESS_NS - HOLD_NS) DOUT = value;
        end
    end

endmodule
