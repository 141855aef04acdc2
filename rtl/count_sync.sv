module count_sync #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] binary
);

    logic [WIDTH-1:0] sampled;
    logic [WIDTH-1:0] synced;

    // first stage on the falling edge of ref, half a period away from the
    // div edges of a locked loop
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) sampled <= '0;
        else        sampled <= gray;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) synced <= '0;
        else        synced <= sampled;
    end

    for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
        assign binary[i] = ^synced[WIDTH-1:i];
    end

endmodule
