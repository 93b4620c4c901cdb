// LAHSH offset calibration search

module lahsh_cal #(
    parameter int SYNC      = 2,   // synchroniser flops on en
    parameter int WAIT      = 16,  // start-up wait at mid-code
    parameter int PRESET    = 8,   // preset cycles at the start of WAIT
    parameter int RESET     = 2,   // trial code with the outputs reset
    parameter int INTEGRATE = 5,   // open-loop integration
    parameter int STROBE    = 1,   // latch fires at the falling clk edge
    parameter int BITS      = 6    // trim code width
) (
    input  logic            clk,
    input  logic            en,     // low clears asynchronously
    input  logic            cmp,    // latch decision, high when voutp > voutn
    output logic [BITS-1:0] trim,   // offset binary, mid-code 100000
    output logic            cal,
    output logic            rst,
    output logic            strobe,
    output logic            preset,
    output logic            done
);

    localparam int STEP  = RESET + INTEGRATE + STROBE;           // cycles per bit
    localparam int CMAX  = (WAIT > STEP) ? WAIT : STEP;
    localparam int CW    = $clog2(CMAX + 1);
    localparam int BW    = (BITS > 1) ? $clog2(BITS) : 1;
    localparam logic [BITS-1:0] MID = {1'b1, {(BITS-1){1'b0}}};

    typedef enum logic [1:0] {
        S_WAIT  = 2'd0,
        S_BIT   = 2'd1,
        S_FINAL = 2'd2,
        S_DONE  = 2'd3
    } state_t;

    // en synchroniser, cleared asynchronously
    logic [SYNC-1:0] sync;
    logic            run;

    always_ff @(posedge clk or negedge en) begin
        if (!en) sync <= '0;
        else     sync <= SYNC'({sync, 1'b1});
    end

    assign run = sync[SYNC-1];

    // search state
    state_t          state, state_next;
    logic [CW-1:0]   count, count_next;
    logic [BW-1:0]   index, index_next;
    logic [BITS-1:0] trim_next;

    always_comb begin
        state_next = state;
        count_next = count + 1'b1;
        index_next = index;
        trim_next  = trim;
        case (state)
            S_WAIT: begin
                if (count == CW'(WAIT - 1)) begin
                    state_next = S_BIT;
                    count_next = '0;
                    index_next = BW'(BITS - 1);
                    trim_next  = MID;                    // MSB trial
                end
            end
            S_BIT: begin
                if (count == CW'(STEP - 1)) begin
                    count_next       = '0;
                    trim_next[index] = cmp;              // keep when voutp > voutn
                    if (index == '0) begin
                        state_next = (RESET > 0) ? S_FINAL : S_DONE;
                    end else begin
                        index_next                = index - 1'b1;
                        trim_next[index - 1'b1]   = 1'b1; // next trial
                    end
                end
            end
            S_FINAL: begin
                if (count == CW'(RESET - 1)) begin
                    state_next = S_DONE;
                    count_next = '0;
                end
            end
            default: begin
                count_next = count;                      // hold in done
            end
        endcase
    end

    // registered outputs, decoded from the next state
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            state  <= S_WAIT;
            count  <= '0;
            index  <= BW'(BITS - 1);
            trim   <= MID;
            cal    <= 1'b1;
            rst    <= 1'b1;
            strobe <= 1'b0;
            preset <= 1'(PRESET > 0);
            done   <= 1'b0;
        end else begin
            state  <= state_next;
            count  <= count_next;
            index  <= index_next;
            trim   <= trim_next;
            cal    <= (state_next != S_DONE);
            rst    <= (state_next == S_WAIT) || (state_next == S_FINAL)
                      || ((state_next == S_BIT) && (count_next < CW'(RESET)));
            strobe <= (state_next == S_BIT) && (count_next >= CW'(RESET + INTEGRATE));
            preset <= (state_next == S_WAIT) && (count_next < CW'(PRESET));
            done   <= (state_next == S_DONE);
        end
    end

endmodule
