module sequencer #(
    parameter int WIDTH              = 10,
    parameter int PGOOD_TIMEOUT      = 256,
    parameter int SETTLE_CYCLES      = 1024,
    parameter int BAND_SETTLE_CYCLES = 16,
    parameter int WINDOW_CYCLES      = 64,
    parameter int RELEASE_CYCLES     = 2
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             auto_relock,
    input  logic             force_band,
    input  logic [1:0]       band_forced,
    input  logic [3:0]       divide,
    input  logic [1:0]       bw_setting,
    input  logic             restart,
    input  logic             bandgap_ready,
    input  logic             pgood,
    input  logic [WIDTH-1:0] div_count,
    input  logic             loss,
    output logic             reg_en,
    output logic             cal,
    output logic             calb,
    output logic             pump_en,
    output logic             rstb,
    output logic [1:0]       band,
    output logic [3:0]       n,
    output logic [1:0]       bw,
    output logic [2:0]       filter_switch,
    output logic             cal_done,
    output logic             cal_fail,
    output logic             reg_fail
);

    localparam logic [2:0] IDLE        = 3'd0;
    localparam logic [2:0] WAIT_PGOOD  = 3'd1;
    localparam logic [2:0] REG_FAIL    = 3'd2;
    localparam logic [2:0] SETTLE      = 3'd3;
    localparam logic [2:0] BAND_SETTLE = 3'd4;
    localparam logic [2:0] COUNT       = 3'd5;
    localparam logic [2:0] RELEASE     = 3'd6;
    localparam logic [2:0] TRACK       = 3'd7;

    logic [2:0]       state;
    logic [2:0]       state_next;
    logic [11:0]      timer;
    logic [11:0]      timer_next;
    logic [1:0]       search_band;
    logic [1:0]       search_band_next;
    logic [WIDTH-1:0] window_start;
    logic [WIDTH-1:0] count;
    logic             sample;
    logic [1:0]       best_band;
    logic             out_of_range;
    logic [1:0]       band_in_use;
    logic             band_open;
    logic             running;
    logic             divide_open;
    logic [2:0]       switches_in_bw;

    assign count       = div_count - window_start;
    assign running     = state == SETTLE || state == BAND_SETTLE || state == COUNT || state == RELEASE
                         || state == TRACK;
    assign band_in_use = force_band ? band_forced : best_band;

    band_search #(
        .WIDTH(WIDTH),
        .TARGET(WINDOW_CYCLES)
    ) search (
        .clk(clk),
        .rst_n(rst_n),
        .sample(sample),
        .band(search_band),
        .count(count),
        .best_band(best_band),
        .out_of_range(out_of_range)
    );

    // next state
    always_comb begin
        state_next       = state;
        timer_next       = timer + 1'b1;
        search_band_next = search_band;
        sample           = 1'b0;

        case (state)
            IDLE: begin
                timer_next = '0;
                if (enable && bandgap_ready) state_next = WAIT_PGOOD;
            end
            WAIT_PGOOD: begin
                if (pgood) begin
                    state_next = SETTLE;
                    timer_next = '0;
                end else if (timer == 12'(PGOOD_TIMEOUT - 1)) begin
                    state_next = REG_FAIL;
                end
            end
            REG_FAIL: begin
                timer_next = '0;
                if (restart) state_next = IDLE;
            end
            SETTLE: begin
                if (timer == 12'(SETTLE_CYCLES - 1)) begin
                    timer_next       = '0;
                    search_band_next = 2'd0;
                    if (force_band) state_next = RELEASE;
                    else            state_next = BAND_SETTLE;
                end
            end
            BAND_SETTLE: begin
                if (timer == 12'(BAND_SETTLE_CYCLES - 1)) begin
                    timer_next = '0;
                    state_next = COUNT;
                end
            end
            COUNT: begin
                if (timer == 12'(WINDOW_CYCLES - 1)) begin
                    timer_next = '0;
                    sample     = 1'b1;
                    if (search_band == 2'd3) begin
                        state_next = RELEASE;
                    end else begin
                        search_band_next = search_band + 1'b1;
                        state_next       = BAND_SETTLE;
                    end
                end
            end
            RELEASE: begin
                if (timer == 12'(RELEASE_CYCLES - 1)) state_next = TRACK;
            end
            TRACK: begin
                timer_next = '0;
                if (loss && auto_relock) state_next = SETTLE;
            end
        endcase

        if (running && !pgood) begin
            state_next = REG_FAIL;
        end else if (restart && running) begin
            state_next = SETTLE;
            timer_next = '0;
        end

        if (!enable) state_next = IDLE;
    end

    // filter switches closed in each bw setting, largest bw closing most
    assign switches_in_bw = {bw_setting == 2'd3, bw_setting[1], |bw_setting};

    // band and n move only while cal has been held for a cycle, so the ring
    // and pump segments never switch with the pump running
    assign band_open   = state == IDLE || state == WAIT_PGOOD || state == REG_FAIL
                         || state == SETTLE || state == RELEASE;
    assign divide_open = state == IDLE || state == WAIT_PGOOD || state == REG_FAIL || state == SETTLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            search_band   <= '0;
            window_start  <= '0;
            reg_en        <= 1'b0;
            cal           <= 1'b1;
            calb          <= 1'b0;
            pump_en       <= 1'b0;
            rstb          <= 1'b0;
            band          <= 2'd0;
            n             <= 4'd12;
            bw            <= 2'd2;
            filter_switch <= 3'b111;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            reg_fail      <= 1'b0;
        end else begin
            state       <= state_next;
            timer       <= timer_next;
            search_band <= search_band_next;

            if (state_next == COUNT && state != COUNT) window_start <= div_count;

            reg_en  <= state_next != IDLE && state_next != REG_FAIL;
            cal     <= state_next != TRACK;
            calb    <= state_next == TRACK;
            pump_en <= state_next == TRACK;
            rstb    <= state_next == BAND_SETTLE || state_next == COUNT || state_next == TRACK;

            if (state_next == BAND_SETTLE || state_next == COUNT) band <= search_band_next;
            else if (band_open && state_next != TRACK)            band <= band_in_use;

            if (divide_open) n <= divide;

            // bw reaches the pump and the filter at any time, and cal closes
            // every filter switch on the edge that asserts it
            bw            <= bw_setting;
            filter_switch <= state_next == TRACK ? switches_in_bw : 3'b111;

            cal_done <= state_next == TRACK;

            if (state_next == SETTLE && state != SETTLE) cal_fail <= 1'b0;
            else if (state == RELEASE && timer == '0)         cal_fail <= !force_band && out_of_range;

            if (state_next == REG_FAIL)        reg_fail <= 1'b1;
            else if (state_next == WAIT_PGOOD) reg_fail <= 1'b0;
        end
    end

endmodule
