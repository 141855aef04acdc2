module lock_detect #(
    parameter int WIDTH   = 10,
    parameter int WINDOWS = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             active,
    input  logic [WIDTH-1:0] div_count,
    output logic             locked,
    output logic             loss
);

    logic [WIDTH-1:0] ref_count;
    logic [WIDTH-1:0] ref_sampled;
    logic [WIDTH-1:0] ref_delayed;
    logic [WIDTH-1:0] base;
    logic [WIDTH-1:0] difference;
    logic             in_step;
    logic             started;
    logic             tracking;
    logic [5:0]       window_timer;
    logic [2:0]       windows;

    // reference count through the same two stages as the div count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ref_count <= '0;
        else        ref_count <= ref_count + 1'b1;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) ref_sampled <= '0;
        else        ref_sampled <= ref_count;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ref_delayed <= '0;
        else        ref_delayed <= ref_sampled;
    end

    // running difference, within one count either way
    assign difference = div_count - ref_delayed - base;
    assign in_step = (difference == '0) || (difference == WIDTH'(1)) || (difference == '1);

    // Until one whole window has passed in step, a slip only realigns the
    // counts, so that pull-in from a calibrated band is not called a loss.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            base         <= '0;
            started      <= 1'b0;
            tracking     <= 1'b0;
            locked       <= 1'b0;
            loss         <= 1'b0;
            window_timer <= '0;
            windows      <= '0;
        end else if (!active) begin
            started      <= 1'b0;
            tracking     <= 1'b0;
            locked       <= 1'b0;
            loss         <= 1'b0;
            window_timer <= '0;
            windows      <= '0;
        end else if (!started || !in_step) begin
            base         <= div_count - ref_delayed;
            started      <= 1'b1;
            tracking     <= 1'b0;
            locked       <= 1'b0;
            loss         <= started && tracking;
            window_timer <= '0;
            windows      <= '0;
        end else begin
            loss         <= 1'b0;
            window_timer <= window_timer + 1'b1;
            if (&window_timer) begin
                tracking <= 1'b1;
                if (windows == 3'(WINDOWS - 1)) locked <= 1'b1;
                else                            windows <= windows + 1'b1;
            end
        end
    end

endmodule
