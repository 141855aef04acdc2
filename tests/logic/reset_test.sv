`timescale 1ns / 1ps

module reset_test;

    localparam int TRIALS = 6;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       bandgap_ready = 1'b1;
    logic       pgood = 1'b1;
    logic       div = 1'b0;
    logic [2:0] address = 3'd0;
    logic [7:0] write_data = 8'd0;
    logic       write_strobe = 1'b0;
    logic [7:0] read_data;
    logic       reg_en;
    logic       pump_en;
    logic       cal;
    logic       calb;
    logic [1:0] band;
    logic [3:0] n;
    logic [1:0] bw;
    logic [2:0] filter_switch;
    logic       rstb;

    int unknown_outputs = 0;
    int seed = 20261;

    hatchring_logic dut (.*);

    always #10 ref_clk = ~ref_clk;

    task automatic check_outputs(input int trial, input string label);
        logic [15:0] pins;
        int found = 0;
        pins = {reg_en, pump_en, cal, calb, band, n, bw, filter_switch, rstb};
        for (int i = 0; i < $bits(pins); i++)
            if (pins[i] !== 1'b0 && pins[i] !== 1'b1) found++;
        for (int a = 0; a < 8; a++) begin
            address = 3'(a);
            #0.1;
            for (int i = 0; i < 8; i++)
                if (read_data[i] !== 1'b0 && read_data[i] !== 1'b1) found++;
        end
        address = 3'd0;
        if (found != 0) $display("trial %0d, %s: %0d unknown output bits", trial, label, found);
        unknown_outputs += found;
    endtask

    // random contents in every flop of the logic
    task automatic scramble();
        dut.reset.stage = 1'($urandom(seed));
        dut.bandgap_ready_input.stage = 1'($urandom);
        dut.bandgap_ready_input.out = 1'($urandom);
        dut.pgood_input.stage = 1'($urandom);
        dut.pgood_input.out = 1'($urandom);
        dut.div_edges.binary = 10'($urandom);
        dut.div_edges.gray = 10'($urandom);
        dut.div_edges.group[1].upper.carry = 1'($urandom);
        dut.div_edges.group[2].upper.carry = 1'($urandom);
        dut.div_crossing.sampled = 10'($urandom);
        dut.div_crossing.synced = 10'($urandom);
        dut.control.enable = 1'($urandom);
        dut.control.auto_relock = 1'($urandom);
        dut.control.force_band = 1'($urandom);
        dut.control.band_forced = 2'($urandom);
        dut.control.divide = 4'($urandom);
        dut.control.bw = 2'($urandom);
        dut.control.restart = 1'($urandom);
        dut.control.lost_lock = 1'($urandom);
        dut.control.bad_n = 1'($urandom);
        dut.start_up.state = 3'($urandom);
        dut.start_up.timer = 12'($urandom);
        dut.start_up.search_band = 2'($urandom);
        dut.start_up.window_start = 10'($urandom);
        dut.start_up.reg_en = 1'($urandom);
        dut.start_up.cal = 1'($urandom);
        dut.start_up.calb = 1'($urandom);
        dut.start_up.pump_en = 1'($urandom);
        dut.start_up.rstb = 1'($urandom);
        dut.start_up.band = 2'($urandom);
        dut.start_up.n = 4'($urandom);
        dut.start_up.bw = 2'($urandom);
        dut.start_up.filter_switch = 3'($urandom);
        dut.start_up.cal_done = 1'($urandom);
        dut.start_up.cal_fail = 1'($urandom);
        dut.start_up.reg_fail = 1'($urandom);
        dut.start_up.search.best_band = 2'($urandom);
        dut.start_up.search.best_distance = 10'($urandom);
        dut.lock.ref_count = 10'($urandom);
        dut.lock.ref_sampled = 10'($urandom);
        dut.lock.ref_delayed = 10'($urandom);
        dut.lock.base = 10'($urandom);
        dut.lock.started = 1'($urandom);
        dut.lock.tracking = 1'($urandom);
        dut.lock.locked = 1'($urandom);
        dut.lock.loss = 1'($urandom);
        dut.lock.window_timer = 6'($urandom);
        dut.lock.windows = 3'($urandom);
        #1;
    endtask

    // reset between clock edges, checked at once, after clocks in reset and after release
    task automatic reset_and_check(input int trial);
        @(posedge ref_clk);
        #3 rst_n = 1'b0;
        #1 check_outputs(trial, "at once");
        repeat (3) @(posedge ref_clk);
        #1 check_outputs(trial, "after three edges in reset");
        #4 rst_n = 1'b1;
        repeat (10) @(posedge ref_clk);
        #1 check_outputs(trial, "ten edges after release");
    endtask

    initial begin
        // trial 0 starts from the simulator's unknowns
        reset_and_check(0);
        for (int trial = 1; trial < TRIALS; trial++) begin
            scramble();
            repeat (2) @(posedge ref_clk);
            reset_and_check(trial);
        end
        $display("trials = %0d", TRIALS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
