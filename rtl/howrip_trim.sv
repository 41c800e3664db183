module howrip_trim #(
    parameter int WAIT   = 2048,  // clocks ignored after start: covers the hold node's discharge after a fast power-up
    parameter int BLANK  = 8,     // clocks ignored after each bit change: VTH and the latch settle
    parameter int WINDOW = 16     // clocks over which FLAG is read as a level
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       flag,
    output logic [4:0] trim,
    output logic       done
);

    localparam int CW = $clog2(WAIT + 1);

    typedef enum logic [1:0] {IDLE, SETTLE, BLANKING, READING} state_t;

    state_t        state;
    logic [CW-1:0] count;
    logic [2:0]    position;
    logic          seen;
    logic          flag_sample;
    logic          start_last;

    // the comparator's latch changes FLAG just after the rising edge, so it is read half a
    // period later
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) flag_sample <= 1'b0;
        else        flag_sample <= flag;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            trim       <= 5'd16;
            done       <= 1'b0;
            count      <= '0;
            position   <= 3'd4;
            seen       <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_last <= start;
            case (state)
                IDLE: begin
                    if (start && !start_last) begin
                        trim     <= 5'd16;
                        done     <= 1'b0;
                        position <= 3'd4;
                        count    <= CW'(WAIT - 1);
                        state    <= SETTLE;
                    end
                end

                SETTLE, BLANKING: begin
                    if (count == '0) begin
                        seen  <= 1'b0;
                        count <= CW'(WINDOW - 1);
                        state <= READING;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                READING: begin
                    if (count == '0) begin
                        // keep the trial bit only if the tone was seen above this code's threshold
                        if (!(seen || flag_sample)) trim[position] <= 1'b0;
                        if (position == 3'd0) begin
                            done  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            trim[position - 1'b1] <= 1'b1;
                            position <= position - 1'b1;
                            count    <= CW'(BLANK - 1);
                            state    <= BLANKING;
                        end
                    end else begin
                        seen  <= seen || flag_sample;
                        count <= count - 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
