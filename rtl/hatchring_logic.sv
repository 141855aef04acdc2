module hatchring_logic #(
    parameter int PGOOD_TIMEOUT      = 256,
    // twice the slowest settling of vctrl from vreg to within 2 mV of vcal
    parameter int SETTLE_CYCLES      = 1024,
    parameter int BAND_SETTLE_CYCLES = 16
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       bandgap_ready,
    input  logic       pgood,
    input  logic       div,
    input  logic [2:0] address,
    input  logic [7:0] write_data,
    input  logic       write_strobe,
    output logic [7:0] read_data,
    output logic       reg_en,
    output logic       pump_en,
    output logic       cal,
    output logic       calb,
    output logic [1:0] band,
    output logic [3:0] n,
    output logic [1:0] bw,
    output logic [2:0] filter_switch,
    output logic       rstb
);

    localparam int WIDTH = 10;

    logic             rst_n_sync;
    logic             bandgap_ready_sync;
    logic             pgood_sync;
    logic [WIDTH-1:0] div_gray;
    logic [WIDTH-1:0] div_count;
    logic             enable;
    logic             auto_relock;
    logic             force_band;
    logic [1:0]       band_forced;
    logic [3:0]       divide;
    logic [1:0]       bw_setting;
    logic             restart;
    logic             locked;
    logic             loss;
    logic             cal_done;
    logic             cal_fail;
    logic             reg_fail;

    reset_sync reset (
        .clk(ref_clk),
        .rst_n(rst_n),
        .rst_n_sync(rst_n_sync)
    );

    bit_sync bandgap_ready_input (
        .clk(ref_clk),
        .rst_n(rst_n_sync),
        .in(bandgap_ready),
        .out(bandgap_ready_sync)
    );

    bit_sync pgood_input (
        .clk(ref_clk),
        .rst_n(rst_n_sync),
        .in(pgood),
        .out(pgood_sync)
    );

    // div domain
    div_counter #(.WIDTH(WIDTH)) div_edges (
        .div(div),
        .rst_n(rst_n_sync),
        .gray(div_gray)
    );

    count_sync #(.WIDTH(WIDTH)) div_crossing (
        .clk(ref_clk),
        .rst_n(rst_n_sync),
        .gray(div_gray),
        .binary(div_count)
    );

    registers control (
        .clk(ref_clk),
        .rst_n(rst_n_sync),
        .address(address),
        .write_data(write_data),
        .write_strobe(write_strobe),
        .read_data(read_data),
        .bandgap_ready(bandgap_ready_sync),
        .pgood(pgood_sync),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .reg_fail(reg_fail),
        .locked(locked),
        .loss(loss),
        .band_in_use(band),
        .enable(enable),
        .auto_relock(auto_relock),
        .force_band(force_band),
        .band_forced(band_forced),
        .divide(divide),
        .bw(bw_setting),
        .restart(restart)
    );

    sequencer #(
        .WIDTH(WIDTH),
        .PGOOD_TIMEOUT(PGOOD_TIMEOUT),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .BAND_SETTLE_CYCLES(BAND_SETTLE_CYCLES)
    ) start_up (
        .clk(ref_clk),
        .rst_n(rst_n_sync),
        .enable(enable),
        .auto_relock(auto_relock),
        .force_band(force_band),
        .band_forced(band_forced),
        .divide(divide),
        .bw_setting(bw_setting),
        .restart(restart),
        .bandgap_ready(bandgap_ready_sync),
        .pgood(pgood_sync),
        .div_count(div_count),
        .loss(loss),
        .reg_en(reg_en),
        .cal(cal),
        .calb(calb),
        .pump_en(pump_en),
        .rstb(rstb),
        .band(band),
        .n(n),
        .bw(bw),
        .filter_switch(filter_switch),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .reg_fail(reg_fail)
    );

    lock_detect #(.WIDTH(WIDTH)) lock (
        .clk(ref_clk),
        .rst_n(rst_n_sync),
        .active(pump_en),
        .div_count(div_count),
        .locked(locked),
        .loss(loss)
    );

endmodule
