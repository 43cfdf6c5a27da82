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

    logic       gclk;
    logic       track_run;
    logic       ramp_run;
    logic       step_clk;
    logic       frame_en;
    logic       stage_run;
    logic       window_en;
    logic       shot;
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
    // Only gate_frame sees the free-running clock. start reaches its enable
    // directly, so the first edge after start is never lost to the set path
    // of track_run, and the gate closes by itself on the edge that clears
    // ramp_en.
    assign stage_run = track_run | ramp_run;
    assign frame_en  = start | stage_run;

    sky130_fd_sc_hd__dlclkp_1 gate_frame (
        .CLK  (clk),
        .GATE (frame_en),
        .GCLK (gclk)
    );

    // The step clock takes 42 registers, the stages, the window's copy of
    // stage 31 and the calibration registers. A dlclkp_1 on that load gave no
    // usable edge at ss_cold, so the gate is the size the flow gives it.
    sky130_fd_sc_hd__dlclkp_4 gate_step (
        .CLK  (gclk),
        .GATE (window_en),
        .GCLK (step_clk)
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

    // count[3:0] = n after the n-th gated edge, so the shot is high at 14.
    // shot is registered beside the count and decoded one count early, which
    // keeps the decode out of the one-period path to the clock-gate enable.
    always_ff @(posedge gclk or negedge track_run)
        if (!track_run) begin
            count <= '0;
            shot  <= 1'b0;
        end else begin
            count <= count + 4'd1;
            shot  <= (count == 4'd13);
        end

    // shot and log window
    assign ramp_next = shot | (ramp_run & log_end_n);
    assign window_en = ramp_next;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            arm      <= 1'b0;
            ramp_run <= 1'b0;
        end else begin
            arm      <= shot;
            ramp_run <= ramp_next;
        end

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
    always_ff @(posedge step_clk or negedge stage_run)
        if (!stage_run)
            step <= '0;
        else
            step <= {step[30:0], 1'b1};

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

    // The calibration stop is a register on the step clock beside the
    // stages, so it rises on the very edge that sets stage cal[4:0]. A pick of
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

    always_ff @(posedge step_clk or negedge stage_run)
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
    always_ff @(posedge step_clk or negedge stage_run)
        if (!stage_run)
            cal_stop <= 1'b0;
        else
            cal_stop <= cal_next;

    // the front end's stop: the pin, log_end in short range, and the stage
    // in calibration
    // cal_stop takes the inverting input of a nand alone, because an or of
    // the three misses the output budget from the step clock at the slow
    // corner.
    assign pin_stop_n = ~(stop | (short_range & log_end));

    sky130_fd_sc_hd__nand2b_1 stop_merge (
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
