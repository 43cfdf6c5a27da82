`timescale 1ns / 1ps
`default_nettype none

module tac_seq_tb;

    localparam real PERIOD      = 2.0;
    localparam real TOLERANCE   = 0.3;
    localparam real SETTLE      = 0.25;
    localparam int  SHOT_EDGE   = 15;
    localparam int  LOG_EDGES   = 32;
    localparam int  STAGES      = 32;
    localparam int  FRAME       = 1235;
    localparam int  SHORT_FRAME = 150;
    localparam real STOP_DELAY  = 2000.5;
    localparam real LINEAR_STOP = 1000.5;

    localparam logic [1:0] COMPRESSIVE = 2'b00;
    localparam logic [1:0] SHORT_RANGE = 2'b01;
    localparam logic [1:0] STAGE_CAL   = 2'b10;
    localparam logic [1:0] STOP_CAL    = 2'b11;

    // start rises half a nanosecond after a clock edge, and the shot comes
    // 15 periods after that edge
    localparam real SHOT_DELAY = SHOT_EDGE * PERIOD - 0.5;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic        stop;
    logic [1:0]  mode;
    logic [4:0]  cal;
    wire  [31:0] step;
    wire         ramp_en;
    wire         log_end;
    wire         pretrack;
    wire         arm;
    wire         fe_stop;
    wire         fe_cal;

    tac_seq dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .stop     (stop),
        .mode     (mode),
        .cal      (cal),
        .step     (step),
        .ramp_en  (ramp_en),
        .log_end  (log_end),
        .pretrack (pretrack),
        .arm      (arm),
        .fe_stop  (fe_stop),
        .fe_cal   (fe_cal)
    );

    int checks;
    int failures;
    int unknowns;
    int frames;

    function automatic logic [31:0] thermometer(input int ones);
        logic [31:0] value;
        for (int k = 0; k < STAGES; k++)
            value[k] = k < ones;
        return value;
    endfunction

    function automatic string mode_name(input logic [1:0] value);
        case (value)
            COMPRESSIVE: return "compressive";
            SHORT_RANGE: return "short range";
            STAGE_CAL:   return "calibration at a stage";
            default:     return "calibration by stop";
        endcase
    endfunction

    task automatic fail(input string text);
        failures++;
        $display("failure at %0.2f ns: %s", $realtime, text);
    endtask

    task automatic expect_time(input string what, input realtime measured, input realtime expected);
        checks++;
        if (measured < 0)
            fail($sformatf("%s never happened, expected at %0.2f ns", what, expected));
        else if (measured > expected + TOLERANCE || measured < expected - TOLERANCE)
            fail($sformatf("%s at %0.2f ns, expected at %0.2f ns", what, measured, expected));
    endtask

    task automatic expect_count(input string what, input int measured, input int expected);
        checks++;
        if (measured != expected)
            fail($sformatf("%s counted %0d, expected %0d", what, measured, expected));
    endtask

    // clock
    initial begin
        clk = 1'bx;
        #1 clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // reference model
    // The frame is followed by its rising clock edges counted from start.
    // Edge 15 is the shot, stage k is set on edge 15 + k, log_end rises on
    // edge 47 or at stop, and ramp_en falls on the first edge after log_end,
    // which is also the last gated edge of the frame. In calibration at a
    // stage the front end's stop is set on the edge that sets stage cal and
    // cleared with the stages. While rst_n is low the frame's clock gate
    // passes every edge, and the step clock none.
    logic model_active;
    logic model_ramp;
    logic model_log_end;
    logic model_cal_stop;
    logic model_frame_edge;
    logic model_step_edge;
    int   model_position;

    wire [31:0] model_step     = model_ramp ? thermometer(model_position - SHOT_EDGE + 1) : '0;
    wire        model_pretrack = model_active && model_position < SHOT_EDGE;
    wire        model_arm      = model_active && model_position == SHOT_EDGE;
    wire        model_fe_stop  = stop | (mode == SHORT_RANGE && model_log_end) | model_cal_stop;
    wire        model_fe_cal   = mode[1];

    initial begin
        model_active     = 1'b0;
        model_ramp       = 1'b0;
        model_log_end    = 1'b1;
        model_cal_stop   = 1'b0;
        model_frame_edge = 1'b0;
        model_step_edge  = 1'b0;
        model_position   = 0;
    end

    always @(negedge rst_n) begin
        model_active   = 1'b0;
        model_ramp     = 1'b0;
        model_log_end  = 1'b1;
        model_cal_stop = 1'b0;
        model_position = 0;
    end

    always @(posedge start)
        if (rst_n === 1'b1 && !model_active) begin
            model_active   = 1'b1;
            model_position = 0;
        end

    always @(posedge stop)
        model_log_end = 1'b1;

    always @(posedge clk) begin
        model_frame_edge = rst_n === 1'b0;
        model_step_edge  = 1'b0;
        if (rst_n === 1'b1 && model_active) begin
            model_position++;
            model_frame_edge = 1'b1;
            if (model_position == SHOT_EDGE) begin
                model_ramp      = 1'b1;
                model_step_edge = 1'b1;
                model_log_end   = stop;
            end else if (model_ramp && model_log_end) begin
                model_ramp     = 1'b0;
                model_active   = 1'b0;
                model_cal_stop = 1'b0;
            end else if (model_ramp) begin
                model_step_edge = 1'b1;
                if (model_position == SHOT_EDGE + LOG_EDGES)
                    model_log_end = 1'b1;
            end
            if (model_step_edge && mode == STAGE_CAL && model_position - SHOT_EDGE == cal)
                model_cal_stop = 1'b1;
        end
    end

    // comparison with the model in mid-cycle
    // Gated edges are counted between falling clock edges, so each count
    // holds the one rising edge that the model has just judged.
    logic compare;
    int   cycle_frame_edges;
    int   cycle_step_edges;

    always @(posedge dut.gclk)
        cycle_frame_edges++;

    always @(posedge dut.step_clk)
        cycle_step_edges++;

    task automatic compare_outputs;
        checks++;
        if (step !== model_step)
            fail($sformatf("step is %h, model %h", step, model_step));
        if (ramp_en !== model_ramp)
            fail($sformatf("ramp_en is %b, model %b", ramp_en, model_ramp));
        if (log_end !== model_log_end)
            fail($sformatf("log_end is %b, model %b", log_end, model_log_end));
        if (pretrack !== model_pretrack)
            fail($sformatf("pretrack is %b, model %b", pretrack, model_pretrack));
        if (arm !== model_arm)
            fail($sformatf("arm is %b, model %b", arm, model_arm));
        if (fe_stop !== model_fe_stop)
            fail($sformatf("fe_stop is %b, model %b", fe_stop, model_fe_stop));
        if (fe_cal !== model_fe_cal)
            fail($sformatf("fe_cal is %b, model %b", fe_cal, model_fe_cal));
    endtask

    always @(negedge clk)
        if (compare) begin
            compare_outputs();
            if (cycle_frame_edges != model_frame_edge)
                fail($sformatf("%0d frame clock edges in the cycle, model %0d",
                               cycle_frame_edges, model_frame_edge));
            if (cycle_step_edges != model_step_edge)
                fail($sformatf("%0d step clock edges in the cycle, model %0d",
                               cycle_step_edges, model_step_edge));
            cycle_frame_edges = 0;
            cycle_step_edges  = 0;
        end

    // unknown outputs
    // fe_stop and fe_cal follow stop and mode[1] through gates alone, so they
    // are judged only once the pins are driven.
    logic watch_unknowns;
    logic pins_driven;

    task automatic count_unknown(input string name, input logic [31:0] value);
        if ($isunknown(value)) begin
            unknowns++;
            $display("unknown at %0.2f ns: %s is %b", $realtime, name, value);
        end
    endtask

    task automatic check_known;
        count_unknown("step", step);
        count_unknown("ramp_en", ramp_en);
        count_unknown("log_end", log_end);
        count_unknown("pretrack", pretrack);
        count_unknown("arm", arm);
        if (pins_driven) begin
            count_unknown("fe_stop", fe_stop);
            count_unknown("fe_cal", fe_cal);
        end
    endtask

    always @(clk)
        if (watch_unknowns) begin
            #(SETTLE);
            check_known();
        end

    // events of the current frame
    realtime start_time;
    realtime shot_time;
    realtime clock_shot_time;
    realtime log_end_rise;
    realtime ramp_rise;
    realtime ramp_fall;
    realtime pretrack_rise;
    realtime pretrack_fall;
    realtime arm_rise;
    realtime arm_fall;
    realtime fe_stop_rise;
    realtime fe_stop_fall;
    realtime step_rise [STAGES];
    int          clock_edges;
    int          frame_edges;
    int          step_edges;
    int          arm_pulses;
    int          log_end_falls;
    int          fe_stop_rises;
    int          fe_stop_falls;
    logic [31:0] step_after_ramp;

    always @(posedge start) begin
        start_time      = $realtime;
        shot_time       = -1;
        clock_shot_time = -1;
        log_end_rise    = -1;
        ramp_rise       = -1;
        ramp_fall       = -1;
        pretrack_rise   = -1;
        pretrack_fall   = -1;
        arm_rise        = -1;
        arm_fall        = -1;
        fe_stop_rise    = -1;
        fe_stop_fall    = -1;
        for (int k = 0; k < STAGES; k++)
            step_rise[k] = -1;
        clock_edges     = 0;
        frame_edges     = 0;
        step_edges      = 0;
        arm_pulses      = 0;
        log_end_falls   = 0;
        fe_stop_rises   = 0;
        fe_stop_falls   = 0;
        step_after_ramp = 'x;
    end

    always @(posedge clk) begin
        clock_edges++;
        if (clock_edges == SHOT_EDGE)
            clock_shot_time = $realtime;
    end

    always @(posedge dut.gclk) begin
        frame_edges++;
        if (frame_edges == SHOT_EDGE)
            shot_time = $realtime;
    end

    always @(posedge dut.step_clk)
        step_edges++;

    for (genvar k = 0; k < STAGES; k++) begin : stage
        always @(posedge step[k])
            if (step_rise[k] < 0)
                step_rise[k] = $realtime;
    end

    always @(posedge log_end)
        log_end_rise = $realtime;

    always @(negedge log_end)
        log_end_falls++;

    always @(posedge ramp_en)
        ramp_rise = $realtime;

    always @(negedge ramp_en) begin
        ramp_fall = $realtime;
        #(SETTLE) step_after_ramp = step;
    end

    always @(posedge pretrack)
        pretrack_rise = $realtime;

    always @(negedge pretrack)
        pretrack_fall = $realtime;

    always @(posedge arm) begin
        arm_rise = $realtime;
        arm_pulses++;
    end

    always @(negedge arm)
        arm_fall = $realtime;

    always @(posedge fe_stop) begin
        fe_stop_rise = $realtime;
        fe_stop_rises++;
    end

    always @(negedge fe_stop) begin
        fe_stop_fall = $realtime;
        fe_stop_falls++;
    end

    // checks at the end of a frame
    // A stop inside the log window ends it early: stages are set on the
    // edges before stop, and the ramp falls on the next edge.
    task automatic check_frame(input string name, input realtime stop_time);
        int      stages_set;
        int      window_edges;
        int      front_stops;
        realtime log_end_expected;
        realtime ramp_fall_expected;

        if (stop_time >= 0 && stop_time < shot_time + LOG_EDGES * PERIOD) begin
            stages_set       = $rtoi((stop_time - shot_time) / PERIOD) + 1;
            window_edges     = stages_set;
            log_end_expected = stop_time;
        end else begin
            stages_set       = STAGES;
            window_edges     = LOG_EDGES + 1;
            log_end_expected = shot_time + LOG_EDGES * PERIOD;
        end
        ramp_fall_expected = shot_time + window_edges * PERIOD;

        frames++;
        $display("frame %0d (%s): mode %b, cal %0d, shot at %0.2f ns, log_end at %0.2f ns, ramp_en low at %0.2f ns, fe_stop up at %0.2f ns, %0d frame clock edges, %0d step clock edges",
                 frames, name, mode, cal, shot_time, log_end_rise, ramp_fall, fe_stop_rise, frame_edges, step_edges);

        // shot
        expect_time("shot on the 15th clock edge after start", shot_time, clock_shot_time);
        expect_time("step[0] rise at the shot", step_rise[0], shot_time);
        expect_time("ramp_en rise at the shot", ramp_rise, shot_time);
        expect_time("pretrack rise at start", pretrack_rise, start_time);
        expect_time("pretrack fall at the shot", pretrack_fall, shot_time);
        expect_time("arm rise at the shot", arm_rise, shot_time);
        expect_time("arm fall one clock after the shot", arm_fall, shot_time + PERIOD);
        expect_count("arm pulses", arm_pulses, 1);
        expect_count("log_end falls", log_end_falls, 1);

        // stages
        for (int k = 1; k < stages_set; k++) begin
            checks++;
            if (step_rise[k] < 0 || step_rise[k - 1] < 0)
                fail($sformatf("step[%0d] or step[%0d] never rose", k - 1, k));
            else if (step_rise[k] - step_rise[k - 1] > PERIOD + TOLERANCE ||
                     step_rise[k] - step_rise[k - 1] < PERIOD - TOLERANCE)
                fail($sformatf("step[%0d] rose %0.2f ns after step[%0d]",
                               k, step_rise[k] - step_rise[k - 1], k - 1));
        end
        for (int k = stages_set; k < STAGES; k++) begin
            checks++;
            if (step_rise[k] >= 0)
                fail($sformatf("step[%0d] rose at %0.2f ns after the window closed", k, step_rise[k]));
        end

        // end of the window
        expect_time("log_end rise", log_end_rise, log_end_expected);
        expect_time("ramp_en fall one clock after log_end", ramp_fall, ramp_fall_expected);
        checks++;
        if (step_after_ramp !== '0)
            fail($sformatf("step is %h after ramp_en fell", step_after_ramp));

        // front-end stop
        // In short range fe_stop is high between frames with log_end, so it
        // falls at the shot before it rises again.
        front_stops = 1;
        if (mode == SHORT_RANGE) begin
            expect_time("fe_stop fall at the shot", fe_stop_fall, shot_time);
            expect_time("fe_stop rise at log_end", fe_stop_rise, log_end_expected);
        end else if (mode == STAGE_CAL && cal < stages_set) begin
            expect_time($sformatf("fe_stop rise with step[%0d]", cal), fe_stop_rise,
                        shot_time + cal * PERIOD);
            expect_time("fe_stop fall with ramp_en", fe_stop_fall, ramp_fall_expected);
        end else if (stop_time >= 0) begin
            expect_time("fe_stop rise at stop", fe_stop_rise, stop_time);
            expect_time("fe_stop fall with stop", fe_stop_fall, stop_time + PERIOD);
        end else begin
            front_stops = 0;
        end
        expect_count("fe_stop rises", fe_stop_rises, front_stops);
        expect_count("fe_stop falls", fe_stop_falls, front_stops);

        // gated clocks, counted up to the next start
        expect_count("frame clock edges", frame_edges, SHOT_EDGE + window_edges);
        expect_count("step clock edges", step_edges, window_edges);
    endtask

    // stimulus
    // Every input changes half a nanosecond after a rising clock edge.
    task automatic run_frame(input string name, input int cycles, input real stop_delay);
        realtime begin_time;
        realtime stop_time;

        begin_time = $realtime;
        stop_time  = -1;
        start = 1'b1;
        #(PERIOD) start = 1'b0;

        if (stop_delay >= 0) begin
            #(begin_time + SHOT_DELAY + stop_delay - $realtime);
            stop      = 1'b1;
            stop_time = $realtime;
            #(SETTLE);
            checks++;
            if (log_end !== 1'b1)
                fail($sformatf("log_end is %b just after stop", log_end));
            #(PERIOD - SETTLE) stop = 1'b0;
        end

        #(begin_time + cycles * PERIOD - 0.1 - $realtime);
        check_frame(name, stop_time);
        #0.1;
    endtask

    task automatic check_reset_state(input string when);
        checks++;
        check_known();
        if (step !== '0 || ramp_en !== 1'b0 || log_end !== 1'b1 || pretrack !== 1'b0 || arm !== 1'b0 ||
            fe_stop !== (mode == SHORT_RANGE) || fe_cal !== mode[1])
            fail($sformatf("%s: step %h, ramp_en %b, log_end %b, pretrack %b, arm %b, fe_stop %b, fe_cal %b",
                           when, step, ramp_en, log_end, pretrack, arm, fe_stop, fe_cal));
    endtask

    // mode and cal change between frames, while both clock gates are closed
    task automatic set_mode(input logic [1:0] next_mode, input int next_cal);
        mode = next_mode;
        cal  = next_cal;
        #(2 * PERIOD);
    endtask

    task automatic stage_frame(input int stage);
        set_mode(STAGE_CAL, stage);
        run_frame($sformatf("calibration at stage %0d", stage), 48, -1);
    endtask

    task automatic mode_frame(input logic [1:0] next_mode, input int next_cal);
        string name;

        name = $sformatf("%s after %s", mode_name(next_mode), mode_name(mode));
        set_mode(next_mode, next_cal);
        case (next_mode)
            COMPRESSIVE: run_frame({name, ", stop inside the log window"}, 100, 20.5);
            SHORT_RANGE: run_frame(name, SHORT_FRAME, -1);
            STAGE_CAL:   run_frame(name, 100, -1);
            default:     run_frame({name, ", stop at 100 ns"}, 100, 100.5);
        endcase
    endtask

    // A frame cut by rst_n, held low for three clocks. The step clock stops
    // at once, no gated edge may follow the release, and the next frame must
    // run normally.
    task automatic reset_frame(input string name, input real reset_delay, input int cycles);
        realtime begin_time;
        int      edges_at_reset;
        int      steps_at_reset;

        begin_time = $realtime;
        start = 1'b1;
        #(PERIOD) start = 1'b0;

        #(begin_time + reset_delay - $realtime);
        rst_n = 1'b0;
        steps_at_reset = step_edges;
        #(SETTLE);
        check_reset_state({name, ", reset asserted"});
        #(3 * PERIOD - SETTLE);
        rst_n = 1'b1;
        edges_at_reset = frame_edges;
        #(SETTLE);
        check_reset_state({name, ", reset released"});

        #(begin_time + cycles * PERIOD - 0.1 - $realtime);
        frames++;
        $display("frame %0d (%s): reset at %0.2f ns, %0d frame clock edges, %0d step clock edges",
                 frames, name, begin_time + reset_delay, frame_edges, step_edges);
        expect_count("frame clock edges after the release", frame_edges - edges_at_reset, 0);
        expect_count("step clock edges after reset", step_edges - steps_at_reset, 0);
        #0.1;
    endtask

    initial begin
        checks         = 0;
        failures       = 0;
        unknowns       = 0;
        frames         = 0;
        compare        = 1'b0;
        watch_unknowns = 1'b0;
        pins_driven    = 1'b0;
        start          = 1'bx;
        stop           = 1'bx;
        mode           = 'x;
        cal            = 'x;
        rst_n          = 1'bx;

        // power-up with unknown inputs, then reset
        #1 rst_n = 1'b0;
        #(SETTLE) watch_unknowns = 1'b1;
        check_known();
        #(4.5 - $realtime);
        start = 1'b0;
        stop  = 1'b0;
        mode  = COMPRESSIVE;
        cal   = 0;
        pins_driven = 1'b1;
        // the counts hold whole cycles from the next falling edge on
        @(negedge clk);
        #0.1;
        cycle_frame_edges = 0;
        cycle_step_edges  = 0;
        compare = 1'b1;
        #(10.5 - $realtime);
        rst_n = 1'b1;
        #(SETTLE);
        check_reset_state("after power-up reset");
        #(5 * PERIOD - SETTLE);

        run_frame("miss, stop at 2 us", FRAME, STOP_DELAY);
        run_frame("stop inside the log window", 100, 20.5);
        run_frame("back to back", 48, -1);
        run_frame("back to back", 48, -1);
        run_frame("back to back, then idle", 100, -1);
        reset_frame("reset in pre-track", 10.0, 50);
        run_frame("after reset in pre-track", 100, -1);
        reset_frame("reset in the log window", SHOT_DELAY + 20.5, 50);
        run_frame("after reset in the log window, stop at 2 us", FRAME, STOP_DELAY);

        // short range, starts 300 ns apart
        set_mode(SHORT_RANGE, 9);
        run_frame("short range, back to back", SHORT_FRAME, -1);
        run_frame("short range, back to back", SHORT_FRAME, -1);
        run_frame("short range, back to back", SHORT_FRAME, -1);
        run_frame("short range, stop inside the log window", SHORT_FRAME, 20.5);
        reset_frame("short range, reset in the log window", SHOT_DELAY + 20.5, 50);
        run_frame("short range, after reset", SHORT_FRAME, -1);

        // calibration at a stage
        stage_frame(0);
        stage_frame(1);
        stage_frame(15);
        stage_frame(30);
        stage_frame(31);
        set_mode(STAGE_CAL, 20);
        run_frame("calibration at stage 20, stop after stage 5", 100, 10.5);
        set_mode(STAGE_CAL, 5);
        reset_frame("calibration at stage 5, reset after the stage", SHOT_DELAY + 20.5, 50);
        run_frame("calibration at stage 5, after reset", 48, -1);

        // calibration by the stop pin, which cal must not disturb
        set_mode(STOP_CAL, 0);
        run_frame("calibration by stop at 1 us", 600, LINEAR_STOP);
        reset_frame("calibration by stop, reset in the log window", SHOT_DELAY + 20.5, 50);
        run_frame("calibration by stop after reset, stop at 2 us", FRAME, STOP_DELAY);

        // every ordered pair of modes once, from calibration by stop
        mode_frame(STAGE_CAL, 6);
        mode_frame(STOP_CAL, 6);
        mode_frame(SHORT_RANGE, 0);
        mode_frame(COMPRESSIVE, 31);
        mode_frame(STAGE_CAL, 23);
        mode_frame(COMPRESSIVE, 0);
        mode_frame(STOP_CAL, 17);
        mode_frame(COMPRESSIVE, 5);
        mode_frame(SHORT_RANGE, 31);
        mode_frame(STAGE_CAL, 11);
        mode_frame(SHORT_RANGE, 11);
        mode_frame(STOP_CAL, 0);

        $display("end of bench: %0d frames, %0d checks, %0d failures, %0d unknowns",
                 frames, checks, failures, unknowns);
        $finish(0);
    end

    // a bench that hangs ends without its summary line
    initial begin
        #100000;
        fail("time-out");
        $finish(0);
    end

endmodule

`default_nettype wire
