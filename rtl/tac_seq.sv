module tac_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        stop,
    input  logic [1:0]  mode,
    input  logic [4:0]  cal,
    output logic [31:0] step,
    output logic        ramp_en,
    output logic        log_end,
    output logic        pretrack,
    output logic        arm,
    output logic        fe_stop,
    output logic        fe_cal
);

    // mode[1:0], static during a frame
    // 00 compressive: the front end stops at a photon or at the stop pin.
    // 01 short range: the front end also stops at log_end, so a miss holds
    //    the step-32 value and the frame may end there.
    // 10 calibration at a stage: the front end ignores the SPAD and stops on
    //    the clock edge that sets stage cal[4:0], or at the stop pin.
    // 11 calibration by the stop pin: the front end ignores the SPAD and only
    //    the stop pin stops it, anywhere in the linear window.
    localparam int STAGES = 32;
    localparam int GROUPS = 8;
    localparam int GROUP  = STAGES / GROUPS;
    localparam int BANKS  = 4;
    localparam int BANK   = STAGES / BANKS;

    logic       gclk;
    logic       gclk_n;
    logic       track_run;
    logic       ramp_run;
    logic       step_clk;
    logic [BANKS-1:0] bank_en;
    logic [BANKS-1:0] bank_clk;
    logic       cal_clk;
    logic       frame_en;
    logic       stage_run;
    logic       window_en;
    logic       shot;
    logic       shot_next;
    logic       count_clk;
    logic       ramp_next;
    logic       log_end_set_n;
    logic       log_end_n;
    logic       step_last;
    logic [3:0] count;
    logic       short_range;
    logic       stage_cal;
    logic [STAGES-1:0] chain;
    logic [STAGES-1:0] tap;
    logic [GROUPS-1:0] group_next;
    logic [GROUPS-1:0] cal_group;
    logic       first;
    logic [3:0] groups_n;
    logic       cal_next;
    logic       cal_stop;
    logic       pin_stop_n;

    // clock gates
    // Only gate_frame sees the free-running clock, so it has no latch: a
    // dlclkp's latch clock toggles on every edge of clk while the gate is
    // shut, 13 uW at 500 MHz, where a shut nor2b holds gclk high and costs
    // nothing. start reaches the enable directly and comes while clk is high,
    // so gclk's first rising edge is clk's next one and is never lost to the
    // set path of track_run. The gate closes by itself on the edge that
    // clears ramp_en; should frame_en fall after clk has fallen, gclk rises
    // once more, and every register on gclk already holds its next value.
    // A nor2b_4 and a clkinv_4 make the gate: its delay to gclk is part of
    // the shot edge's delay to arm, which sets when the window opens, and the
    // nor's rise, which ends gclk's high phase, shortens the low phase, which
    // an or2b_4's weaker nor took below the registers' 0.55 ns at ss_cold.
    // The gate is also open in reset, where every register on gclk is held,
    // so that the latches of the gates after it, which are shut while gclk
    // rests high, take their enables before the first frame. The enable is a
    // kit cell on track_run and ramp_run themselves, because stage_run, which
    // clears the stages, rises too slowly at ss_cold to hold it once start
    // has fallen.
    assign stage_run = track_run | ramp_run;

    sky130_fd_sc_hd__or4b_1 frame_or (
        .A   (start),
        .B   (track_run),
        .C   (ramp_run),
        .D_N (rst_n),
        .X   (frame_en)
    );

    sky130_fd_sc_hd__nor2b_4 gate_frame (
        .A   (clk),
        .B_N (frame_en),
        .Y   (gclk_n)
    );

    sky130_fd_sc_hd__clkinv_4 gate_frame_drive (
        .A (gclk_n),
        .Y (gclk)
    );

    // The step clock runs through the log window alone. It drives the window's
    // copy of stage 31 and five more gates: one for each bank of eight stages,
    // and one for the calibration registers, so that each of the 33 edges
    // clocks about ten registers in place of 42. Each register on a bank's
    // clock that feeds one on the step clock adds the bank gate's delay to its
    // path, so both gates are sized for speed: a dlclkp_1 took 0.8 ns at the
    // slow corner against a period of 2 ns, and stage 30's path to the copy of
    // stage 31 missed by 2 ps in the flow with a dlclkp_2 on each bank.
    sky130_fd_sc_hd__dlclkp_4 gate_step (
        .CLK  (gclk),
        .GATE (window_en),
        .GCLK (step_clk)
    );

    // A bank's gate opens two edges before its first stage rises and closes
    // once its last stage has risen. Either of the two edges may take the
    // opening, and a closed bank's stages all hold 1 until the clear, so the
    // enable has two periods to settle.
    for (genvar bank = 0; bank < BANKS; bank++) begin : stage_bank
        if (bank == 0)
            assign bank_en[bank] = ~step[BANK-1];
        else
            assign bank_en[bank] = step[bank*BANK-2] & ~step[bank*BANK+BANK-1];

        sky130_fd_sc_hd__dlclkp_4 gate_bank (
            .CLK  (step_clk),
            .GATE (bank_en[bank]),
            .GCLK (bank_clk[bank])
        );
    end

    // The calibration registers are clocked only in calibration at a stage.
    // Their gate drives nine registers, and cal_stop's path to fe_stop had
    // no slack at the slow corner behind a dlclkp_2.
    sky130_fd_sc_hd__dlclkp_4 gate_cal (
        .CLK  (step_clk),
        .GATE (stage_cal),
        .GCLK (cal_clk)
    );

    // pre-track
    // The register holds until the edge after the shot, so stage_run never
    // dips between it and ramp_run. The pretrack output drops with ramp_run
    // instead, which ends the track pulse at the shot.
    always_ff @(posedge gclk or negedge rst_n or posedge start)
        if (!rst_n)
            track_run <= 1'b0;
        else if (start)
            track_run <= 1'b1;
        else if (arm)
            track_run <= 1'b0;

    assign pretrack = track_run & ~ramp_run;

    // The count runs in pre-track alone, on a gate that track_run opens at
    // start, ahead of the first gated edge, and closes on the edge after arm.
    sky130_fd_sc_hd__dlclkp_1 gate_count (
        .CLK  (gclk),
        .GATE (track_run),
        .GCLK (count_clk)
    );

    // count[3:0] = n after the n-th gated edge, so the shot is high at 14.
    // shot_next is decoded beside the count, two counts early, and shot takes
    // it on gclk with no logic between, which keeps the decode and the count
    // gate's delay out of the one-period path to the clock-gate enable.
    always_ff @(posedge count_clk or negedge track_run)
        if (!track_run) begin
            count     <= '0;
            shot_next <= 1'b0;
        end else begin
            count     <= count + 4'd1;
            shot_next <= (count == 4'd12);
        end

    always_ff @(posedge gclk or negedge track_run)
        if (!track_run)
            shot <= 1'b0;
        else
            shot <= shot_next;

    // shot and log window
    assign ramp_next = shot | (ramp_run & log_end_n);
    assign window_en = ramp_next;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            ramp_run <= 1'b0;
        end else begin
            ramp_run <= ramp_next;
        end

    // arm opens both columns' windows, and a dfrtp_1 on that load let a
    // photon 1.9 ns after the shot edge pass unseen at ss_cold.
    sky130_fd_sc_hd__dfrtp_2 arm_reg (
        .CLK     (gclk),
        .D       (shot),
        .RESET_B (rst_n),
        .Q       (arm)
    );

    // ramp_en drives 128 gates in the ramp. A dfrtp_1 on that load rose
    // too late at ss_cold for its own feedback to hold it, so the load is
    // taken by a buffer and the register keeps a light output.
    sky130_fd_sc_hd__buf_4 ramp_drive (
        .A (ramp_run),
        .X (ramp_en)
    );

    // log_end sits on gclk directly, ahead of any clock buffering, because
    // ramp_next depends on it and must reach gate_step within one period.
    // It is held inverted in a flop with a clear, whose output falls in
    // time at the slow corner, where a flop with a set rises too late.
    assign log_end_set_n = rst_n & ~stop;

    always_ff @(posedge gclk or negedge log_end_set_n)
        if (!log_end_set_n)
            log_end_n <= 1'b0;
        else if (shot)
            log_end_n <= 1'b1;
        else if (step_last)
            log_end_n <= 1'b0;

    assign log_end = ~log_end_n;

    // thermometer
    // The stages are held clear outside track_run and ramp_run, which releases
    // them at start and clears them one clock after log_end.
    for (genvar bank = 0; bank < BANKS; bank++) begin : stage_reg
        logic carry;

        if (bank == 0)
            assign carry = 1'b1;
        else
            assign carry = step[bank*BANK-1];

        always_ff @(posedge bank_clk[bank] or negedge stage_run)
            if (!stage_run)
                step[bank*BANK +: BANK] <= '0;
            else
                step[bank*BANK +: BANK] <= {step[bank*BANK +: BANK-1], carry};
    end

    // A copy of stage 31 without the ramp line's load ends the window. The
    // path from the step clock to log_end_n on gclk has little room at the
    // slow corner, and the line's load slowed stage 31's own output past it.
    sky130_fd_sc_hd__dfrtp_1 step_last_copy (
        .CLK     (step_clk),
        .D       (step[30]),
        .RESET_B (stage_run),
        .Q       (step_last)
    );

    // modes
    assign short_range = ~mode[1] & mode[0];
    assign stage_cal   = mode[1] & ~mode[0];

    // The calibration stop is a register on a gate beside the stages' own, so
    // it rises on the very edge that sets stage cal[4:0]. A pick of
    // one stage in 32 takes more than a period at the slow corner, so it is
    // split over two edges. A register per group of four stages takes the
    // data of stage cal - 1, one edge ahead, and cal_stop takes the or of the
    // groups. Stage 0 has no edge before it, so cal = 0 reaches cal_stop
    // directly.
    assign chain   = {step[STAGES-2:0], 1'b1};
    assign tap     = stage_cal ? (STAGES'(1) << cal) >> 1 : '0;
    assign first   = stage_cal & (cal == 5'd0);

    // abc maps a pick on the static cal pins to mux4 cells, which alone take
    // most of a period at the slow corner, so the and-or of each group and
    // the or of the groups are kit cells.
    for (genvar group = 0; group < GROUPS; group++) begin : tap_group
        logic [GROUP/2-1:0] pair_n;

        for (genvar pair = 0; pair < GROUP / 2; pair++) begin : tap_pair
            localparam int LOW = group * GROUP + 2 * pair;

            sky130_fd_sc_hd__a22oi_2 pick (
                .A1 (tap[LOW]),
                .A2 (chain[LOW]),
                .B1 (tap[LOW+1]),
                .B2 (chain[LOW+1]),
                .Y  (pair_n[pair])
            );
        end

        sky130_fd_sc_hd__nand2_1 merge (
            .A (pair_n[0]),
            .B (pair_n[1]),
            .Y (group_next[group])
        );
    end

    always_ff @(posedge cal_clk or negedge stage_run)
        if (!stage_run)
            cal_group <= '0;
        else
            cal_group <= group_next;

    for (genvar pair = 0; pair < 3; pair++) begin : groups_pair
        sky130_fd_sc_hd__nor2_1 either (
            .A (cal_group[2*pair]),
            .B (cal_group[2*pair+1]),
            .Y (groups_n[pair])
        );
    end

    sky130_fd_sc_hd__nor3_1 groups_last (
        .A (cal_group[6]),
        .B (cal_group[7]),
        .C (first),
        .Y (groups_n[3])
    );

    sky130_fd_sc_hd__nand4_1 groups_merge (
        .A (groups_n[0]),
        .B (groups_n[1]),
        .C (groups_n[2]),
        .D (groups_n[3]),
        .Y (cal_next)
    );

    // the stages only rise during a frame, so cal_next needs no hold
    always_ff @(posedge cal_clk or negedge stage_run)
        if (!stage_run)
            cal_stop <= 1'b0;
        else
            cal_stop <= cal_next;

    // the front end's stop: the pin, log_end in short range, and the stage
    // in calibration
    // cal_stop takes the inverting input of a nand alone, because an or of
    // the three misses the output budget from the step clock at the slow
    // corner. A nand2b_1 on both columns' front ends let det_en fall 1.03 ns
    // after log_end in a short-range miss at ss_cold.
    assign pin_stop_n = ~(stop | (short_range & log_end));

    sky130_fd_sc_hd__nand2b_2 stop_merge (
        .A_N (cal_stop),
        .B   (pin_stop_n),
        .Y   (fe_stop)
    );

    // calibration blinds the front end to its SPAD and sets hit
    sky130_fd_sc_hd__buf_2 cal_drive (
        .A (mode[1]),
        .X (fe_cal)
    );

endmodule
