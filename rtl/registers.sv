module registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] address,
    input  logic [7:0] write_data,
    input  logic       write_strobe,
    output logic [7:0] read_data,
    input  logic       bandgap_ready,
    input  logic       pgood,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       reg_fail,
    input  logic       locked,
    input  logic       loss,
    input  logic [1:0] band_in_use,
    output logic       enable,
    output logic       auto_relock,
    output logic       force_band,
    output logic [1:0] band_forced,
    output logic [3:0] divide,
    output logic [1:0] bw,
    output logic       restart
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] DIVIDE  = 3'd1;
    localparam logic [2:0] BAND    = 3'd2;
    localparam logic [2:0] STATUS  = 3'd3;
    localparam logic [2:0] MODE    = 3'd4;

    logic write_control;
    logic write_divide;
    logic write_band;
    logic write_status;
    logic write_mode;
    logic divide_valid;
    logic lost_lock;
    logic bad_n;
    logic unused;

    assign write_control = write_strobe && address == CONTROL;
    assign write_divide  = write_strobe && address == DIVIDE;
    assign write_band    = write_strobe && address == BAND;
    assign write_status  = write_strobe && address == STATUS;
    assign write_mode    = write_strobe && address == MODE;
    assign divide_valid  = write_data[3:0] >= 4'd10 && write_data[3:0] <= 4'd14;
    assign unused        = ^write_data[7:4];

    // control, divide, band and mode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b0;
            auto_relock <= 1'b0;
            force_band  <= 1'b0;
            band_forced <= 2'd0;
            divide      <= 4'd12;
            bw          <= 2'd2;
        end else begin
            if (write_control) begin
                enable      <= write_data[0];
                auto_relock <= write_data[1];
                force_band  <= write_data[2];
            end
            if (write_divide && divide_valid) divide <= write_data[3:0];
            if (write_band) band_forced <= write_data[1:0];
            if (write_mode) bw <= write_data[1:0];
        end
    end

    // A write that changes what calibration chose restarts it, and so does
    // relock. Forcing or releasing the band counts as a change of band. A bw
    // write is left out, because calibration runs with every filter switch
    // closed whatever bw holds.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) restart <= 1'b0;
        else restart <= enable && (
            (write_control && write_data[0] && (write_data[3] || write_data[2] != force_band))
            || (write_divide && divide_valid)
            || write_band);
    end

    // sticky flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lost_lock <= 1'b0;
            bad_n     <= 1'b0;
        end else begin
            if (loss)                             lost_lock <= 1'b1;
            else if (write_status)                lost_lock <= 1'b0;
            if (write_divide && !divide_valid)    bad_n <= 1'b1;
            else if (write_status)                bad_n <= 1'b0;
        end
    end

    always_comb begin
        case (address)
            CONTROL: read_data = {5'd0, force_band, auto_relock, enable};
            DIVIDE:  read_data = {4'd0, divide};
            BAND:    read_data = {6'd0, band_in_use};
            STATUS:  read_data = {bad_n, lost_lock, locked, reg_fail, cal_fail, cal_done, pgood, bandgap_ready};
            MODE:    read_data = {6'd0, bw};
            default: read_data = 8'd0;
        endcase
    end

endmodule
