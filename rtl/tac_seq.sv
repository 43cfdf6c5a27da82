module tac_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        stop,
    output logic [31:0] step,
    output logic        ramp_en,
    output logic        log_end,
    output logic        pretrack,
    output logic        arm
);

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
    logic [3:0] count;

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

    sky130_fd_sc_hd__dlclkp_1 gate_step (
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
        else if (step[31])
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

endmodule
