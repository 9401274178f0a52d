// ----------------------------------------------------------------------------
// kg_trainer.sv   Staged offset, centre, gate, fine and Vref training
// ----------------------------------------------------------------------------

module kg_trainer #(
    parameter int NUM_DQ = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic [5:0]            programmed_offset,

    // TRIM register writes
    input  logic                  trim_write,
    input  logic [2:0]            trim_index,
    input  logic [5:0]            trim_write_even,
    input  logic [5:0]            trim_write_odd,

    // Read engine
    output logic                  engine_start,
    output logic [3:0]            engine_reads,
    output logic [1:0]            engine_first_pattern,
    output logic [1:0]            engine_later_pattern,
    output logic [3:0]            engine_first_spacing,
    output logic [3:0]            engine_spacing,
    output logic                  engine_gate_trial,
    output logic                  engine_lead_in,
    output logic                  engine_self_sync,
    input  logic                  engine_done,
    input  logic                  words_missing,
    input  logic                  any_word,
    input  logic                  first_word_ok,
    input  logic                  short_burst_seen,
    input  logic [NUM_DQ-1:0]     error_even,
    input  logic [NUM_DQ-1:0]     error_odd,
    input  logic [NUM_DQ*7-1:0]   ones_even,
    input  logic [NUM_DQ*7-1:0]   ones_odd,

    // Values driven while training
    output logic                  force_open,
    output logic                  dq_cal,
    output logic [NUM_DQ*6-1:0]   trim_even,
    output logic [NUM_DQ*6-1:0]   trim_odd,
    output logic                  delay_override,
    output logic [6:0]            even_code,
    output logic [6:0]            odd_code,
    output logic                  gate_override,
    output logic [5:0]            gate_offset,
    output logic                  vref_override,
    output logic [6:0]            vref_code,
    output logic                  load_delay,
    output logic                  load_gate,
    output logic                  load_vref,

    // Status
    output logic                  busy,
    output logic                  done,
    output logic                  fail,
    output logic [2:0]            fail_stage,
    output logic [3:0]            result_class,
    output logic [4:0]            stages_passed,
    output logic                  centre_from_code0,
    output logic [15:0]           train_wck,
    output logic [31:0]           centre_runs,
    output logic                  gate_band_valid,
    output logic [5:0]            gate_band_low,
    output logic [5:0]            gate_band_high,
    output logic                  gate_trained
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam int SAMPLERS = 2 * NUM_DQ;

    localparam logic [2:0] STAGE_OFFSET = 3'd1;
    localparam logic [2:0] STAGE_CENTRE = 3'd2;
    localparam logic [2:0] STAGE_GATE   = 3'd3;
    localparam logic [2:0] STAGE_FINE   = 3'd4;
    localparam logic [2:0] STAGE_VREF   = 3'd5;

    localparam logic [3:0] CLASS_NO_TRANSITION = 4'd1;
    localparam logic [3:0] CLASS_TRIM_END      = 4'd2;
    localparam logic [3:0] CLASS_NO_EYE        = 4'd3;
    localparam logic [3:0] CLASS_CLIPPED_EYE   = 4'd4;
    localparam logic [3:0] CLASS_WRONG_BEAT    = 4'd5;
    localparam logic [3:0] CLASS_NO_BAND       = 4'd6;
    localparam logic [3:0] CLASS_SHORT_BURST   = 4'd7;
    localparam logic [3:0] CLASS_TIME_OUT      = 4'd8;

    localparam logic [1:0] PATTERN_USER    = 2'd0;
    localparam logic [1:0] PATTERN_ALIGNED = 2'd1;
    localparam logic [1:0] PATTERN_SEEDED  = 2'd2;

    // Forced-open reads go back to back (BL16 every 2 clk), so the strobe
    // never releases between them. Gated reads need 3 clk for the count.
    localparam logic [3:0] SEAMLESS  = 4'd2;
    localparam logic [3:0] COUNTED   = 4'd3;
    localparam logic [3:0] GAPPED    = 4'd8;

    localparam logic [6:0] MIN_RUN     = 7'd6;
    localparam logic [3:0] FIND_STEP   = 4'd4;
    localparam logic [3:0] DELAY_STEP  = 4'd8;
    localparam logic [3:0] VREF_STEP   = 4'd10;
    localparam logic [6:0] VREF_MIDDLE = 7'd50;
    localparam logic [6:0] VREF_TOP    = 7'd100;
    localparam logic [5:0] GATE_SPAN   = 6'd6;
    localparam logic [6:0] HALF_COUNT  = 7'd32;

    // Backstop on the whole sequence, well above its designed length
    localparam logic [15:0] TRAIN_LIMIT = 16'd8000;

    // Steps
    localparam logic [3:0] STEP_IDLE       = 4'd0;
    localparam logic [3:0] STEP_TRIM_LOW   = 4'd1;
    localparam logic [3:0] STEP_TRIM_HIGH  = 4'd2;
    localparam logic [3:0] STEP_TRIM_SAR   = 4'd3;
    localparam logic [3:0] STEP_ALIGNED    = 4'd4;
    localparam logic [3:0] STEP_PRBS       = 4'd5;
    localparam logic [3:0] STEP_GATE_UP    = 4'd6;
    localparam logic [3:0] STEP_GATE_DOWN  = 4'd7;
    localparam logic [3:0] STEP_FINE       = 4'd8;
    localparam logic [3:0] STEP_VREF       = 4'd9;

    // Phases of one measurement
    localparam logic [1:0] PHASE_SETUP  = 2'd0;
    localparam logic [1:0] PHASE_WAIT   = 2'd1;
    localparam logic [1:0] PHASE_SEARCH = 2'd2;
    localparam logic [1:0] PHASE_NEXT   = 2'd3;

    // ------------------------------------------------------------------------
    // Searches of the two phases
    // ------------------------------------------------------------------------

    logic       step_is_vref;
    logic       search_start;
    logic       search_find_first;
    logic [6:0] search_start_even;
    logic [6:0] search_start_odd;
    logic [3:0] search_step;
    logic       search_refine;
    logic       search_refine_first;
    logic [6:0] search_low_even;
    logic [6:0] search_high_even;
    logic [6:0] search_low_odd;
    logic [6:0] search_high_odd;
    logic       search_result;
    logic       pass_even;
    logic       pass_odd;
    logic       pass_all;

    logic [6:0] even_search_code, odd_search_code;
    logic       even_active,      odd_active;
    logic       even_found,       odd_found;
    logic       even_failed,      odd_failed;
    logic [6:0] even_low,         odd_low;
    logic [6:0] even_high,        odd_high;

    assign pass_even = !words_missing && !(|error_even);
    assign pass_odd  = !words_missing && !(|error_odd);
    assign pass_all  = pass_even && pass_odd;

    kg_run_search even_search (
        .clk               (clk),
        .rst_n             (rst_n),
        .start             (search_start),
        .find_first        (search_find_first),
        .start_code        (search_start_even),
        .step              (search_step),
        .find_step         (FIND_STEP),
        .refine            (search_refine),
        .refine_first_step (search_refine_first),
        .low_limit         (search_low_even),
        .high_limit        (search_high_even),
        .result            (search_result),
        .pass              (step_is_vref ? pass_all : pass_even),
        .code              (even_search_code),
        .active            (even_active),
        .found             (even_found),
        .start_failed      (even_failed),
        .run_low           (even_low),
        .run_high          (even_high)
    );

    kg_run_search odd_search (
        .clk               (clk),
        .rst_n             (rst_n),
        .start             (search_start && !step_is_vref),
        .find_first        (search_find_first),
        .start_code        (search_start_odd),
        .step              (search_step),
        .find_step         (FIND_STEP),
        .refine            (search_refine),
        .refine_first_step (search_refine_first),
        .low_limit         (search_low_odd),
        .high_limit        (search_high_odd),
        .result            (search_result),
        .pass              (pass_odd),
        .code              (odd_search_code),
        .active            (odd_active),
        .found             (odd_found),
        .start_failed      (odd_failed),
        .run_low           (odd_low),
        .run_high          (odd_high)
    );

    // ------------------------------------------------------------------------
    // Run checks
    // ------------------------------------------------------------------------

    function automatic logic [7:0] run_width(input logic [6:0] low, input logic [6:0] high);
        return {1'b0, high} - {1'b0, low} + 8'd1;
    endfunction

    function automatic logic [6:0] run_middle(input logic [6:0] low, input logic [6:0] high);
        return (low >> 1) + (high >> 1) + {6'd0, low[0] & high[0]};
    endfunction

    // A narrow run at code 0 is an eye cut off by the strobe insertion, and
    // any other narrow run is no eye at all.
    function automatic logic [3:0] run_class(input logic found, input logic [6:0] low,
                                             input logic [6:0] high);
        if (!found)
            return CLASS_NO_EYE;
        else if (run_width(low, high) < {1'b0, MIN_RUN})
            return (low == 7'd0) ? CLASS_CLIPPED_EYE : CLASS_NO_EYE;
        else
            return 4'd0;
    endfunction

    logic [3:0] even_class;
    logic [3:0] odd_class;
    logic [3:0] centre_class;

    assign even_class = run_class(even_found, even_low, even_high);
    assign odd_class  = run_class(odd_found, odd_low, odd_high);

    // Both phases share the strobe insertion, so a phase clipped at code 0
    // is reported ahead of whatever the other phase found.
    assign centre_class = (even_class == CLASS_CLIPPED_EYE || odd_class == CLASS_CLIPPED_EYE) ?
                          CLASS_CLIPPED_EYE : (even_class != 4'd0) ? even_class : odd_class;

    // ------------------------------------------------------------------------
    // Offset search per sampler (DQ index, even then odd)
    // ------------------------------------------------------------------------

    logic [6:0] ones   [SAMPLERS];
    logic [5:0] trim_now  [SAMPLERS];
    logic [5:0] best_code [SAMPLERS];
    logic [5:0] best_gap  [SAMPLERS];
    logic       above_low [SAMPLERS];
    logic [2:0] sar_index;

    for (genvar dq = 0; dq < NUM_DQ; dq++) begin : g_samplers
        assign ones[dq]          = ones_even[dq*7 +: 7];
        assign ones[NUM_DQ + dq] = ones_odd[dq*7 +: 7];
        assign trim_even[dq*6 +: 6] = trim_now[dq];
        assign trim_odd[dq*6 +: 6]  = trim_now[NUM_DQ + dq];
    end

    // An offset measurement scores 64 decisions, so the gap is at most 32
    function automatic logic [5:0] gap_to_half(input logic [6:0] count);
        return 6'((count >= HALF_COUNT) ? count - HALF_COUNT : HALF_COUNT - count);
    endfunction

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic [3:0] step;
    logic [1:0] phase;
    logic       busy_before;
    logic [5:0] gate_low_limit;
    logic [5:0] gate_high_limit;
    logic [5:0] gate_run_edge;
    logic [5:0] gate_run_length;
    logic [5:0] up_low;
    logic [5:0] up_high;
    logic       gate_words_seen;
    logic       gate_short_seen;
    logic       trial_pass;
    logic [6:0] centre_even;
    logic [6:0] centre_odd;

    assign step_is_vref = (step == STEP_VREF);
    assign busy         = (step != STEP_IDLE);

    // The gate closes from its own count, so no delay code sets short_burst
    // on a full burst, and a trial that sees it fails whatever its words.
    assign trial_pass   = pass_all && !short_burst_seen;

    // Every value stays driven for one cycle after the end, while the
    // register block takes the trained values.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            busy_before <= 1'b0;
        else
            busy_before <= busy;
    end

    assign delay_override = busy || busy_before;
    assign gate_override  = busy || busy_before;
    assign vref_override  = busy || busy_before;

    assign gate_low_limit  = (programmed_offset > GATE_SPAN) ? programmed_offset - GATE_SPAN : 6'd0;
    assign gate_high_limit = (programmed_offset < 6'd63 - GATE_SPAN) ? programmed_offset + GATE_SPAN
                                                                      : 6'd63;

    // Read settings, search settings and the scratch of each stage are
    // loaded before they are used, so only control and results are reset.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step                 <= STEP_IDLE;
            phase                <= PHASE_SETUP;
            engine_start         <= 1'b0;
            search_start         <= 1'b0;
            search_result        <= 1'b0;
            force_open           <= 1'b0;
            dq_cal               <= 1'b0;
            even_code            <= 7'd0;
            odd_code             <= 7'd0;
            gate_offset          <= 6'd0;
            vref_code            <= VREF_MIDDLE;
            load_delay           <= 1'b0;
            load_gate            <= 1'b0;
            load_vref            <= 1'b0;
            done                 <= 1'b0;
            fail                 <= 1'b0;
            fail_stage           <= 3'd0;
            result_class         <= 4'd0;
            stages_passed        <= 5'd0;
            centre_from_code0    <= 1'b0;
            train_wck            <= 16'd0;
            centre_runs          <= 32'd0;
            gate_band_valid      <= 1'b0;
            gate_band_low        <= 6'd0;
            gate_band_high       <= 6'd0;
            gate_trained         <= 1'b0;
            for (int s = 0; s < SAMPLERS; s++)
                trim_now[s] <= 6'd32;
        end else begin
            engine_start  <= 1'b0;
            search_start  <= 1'b0;
            search_result <= 1'b0;
            load_delay    <= 1'b0;
            load_gate     <= 1'b0;
            load_vref     <= 1'b0;

            if (busy)
                train_wck <= train_wck + 16'd1;

            // TRIM writes are refused while training runs
            if (trim_write) begin
                trim_now[4'(trim_index)]              <= trim_write_even;
                trim_now[4'(NUM_DQ) + 4'(trim_index)] <= trim_write_odd;
            end

            // Start, offset stage first
            if (step == STEP_IDLE) begin
                if (start) begin
                    step              <= STEP_TRIM_LOW;
                    phase             <= PHASE_SETUP;
                    done              <= 1'b0;
                    fail              <= 1'b0;
                    fail_stage        <= 3'd0;
                    result_class      <= 4'd0;
                    stages_passed     <= 5'd0;
                    centre_from_code0 <= 1'b0;
                    centre_runs       <= 32'd0;
                    gate_band_valid   <= 1'b0;
                    gate_trained      <= 1'b0;
                    train_wck         <= 16'd1;
                    force_open        <= 1'b1;
                    dq_cal            <= 1'b1;
                    gate_offset       <= programmed_offset;
                    vref_code         <= VREF_MIDDLE;
                    set_reads(4'd9, PATTERN_USER, PATTERN_USER, SEAMLESS, SEAMLESS, 1'b0, 1'b1, 1'b0);
                    for (int s = 0; s < SAMPLERS; s++) begin
                        trim_now[s]  <= 6'd0;
                    end
                end
            end else if (train_wck == TRAIN_LIMIT) begin
                stop(stage_of(step), CLASS_TIME_OUT);
            end else begin
                case (phase)
                    PHASE_SETUP: begin
                        engine_start <= 1'b1;
                        phase        <= PHASE_WAIT;
                    end

                    PHASE_WAIT: begin
                        if (engine_done) begin
                            if (words_missing && step != STEP_GATE_UP && step != STEP_GATE_DOWN) begin
                                stop(stage_of(step), CLASS_TIME_OUT);
                            end else begin
                                case (step)
                                    STEP_TRIM_LOW, STEP_TRIM_HIGH, STEP_TRIM_SAR:
                                        phase <= PHASE_NEXT;
                                    STEP_GATE_UP, STEP_GATE_DOWN: begin
                                        record_gate_trial();
                                        phase <= PHASE_NEXT;
                                    end
                                    default: begin
                                        search_result <= 1'b1;
                                        phase         <= PHASE_SEARCH;
                                    end
                                endcase
                            end
                        end
                    end

                    // The searches take this cycle to act on a start or a result
                    PHASE_SEARCH: phase <= PHASE_NEXT;

                    default: begin
                        phase <= PHASE_SETUP;
                        next_measurement();
                    end
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Offset results per sampler
    // ------------------------------------------------------------------------

    // Ones counts of 64 decisions per sampler. A higher trim code lowers the
    // count, which is the sign of the sampler cell's trim DAC. The engine's
    // counts are complete one cycle after its done, so each measurement is
    // recorded in the cycle that decides the next one, and the last one
    // reaches the trims through closer. Training loads these before it
    // reads them, so they need no reset.
    logic                record_offset;
    logic [SAMPLERS-1:0] closer;

    assign record_offset = (step == STEP_TRIM_LOW || step == STEP_TRIM_HIGH || step == STEP_TRIM_SAR) &&
                           train_wck != TRAIN_LIMIT && phase == PHASE_NEXT;

    // A tie goes to the later measurement. Decisions too quiet to give a
    // count between 0 and 64 then keep the search's last code, which lies
    // next to the transition, and never the range-end check at code 0.
    always_comb
        for (int s = 0; s < SAMPLERS; s++)
            closer[s] = gap_to_half(ones[s]) <= best_gap[s];

    always_ff @(posedge clk) begin
        for (int s = 0; s < SAMPLERS; s++) begin
            if (step == STEP_IDLE && start) begin
                best_gap[s] <= 6'd63;
            end else if (record_offset) begin
                if (closer[s]) begin
                    best_gap[s]  <= gap_to_half(ones[s]);
                    best_code[s] <= trim_now[s];
                end
                if (step == STEP_TRIM_LOW)
                    above_low[s] <= (ones[s] >= HALF_COUNT);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage tasks
    // ------------------------------------------------------------------------

    function automatic logic [2:0] stage_of(input logic [3:0] at);
        case (at)
            STEP_TRIM_LOW, STEP_TRIM_HIGH, STEP_TRIM_SAR: return STAGE_OFFSET;
            STEP_ALIGNED, STEP_PRBS:                      return STAGE_CENTRE;
            STEP_GATE_UP, STEP_GATE_DOWN:                 return STAGE_GATE;
            STEP_FINE:                                    return STAGE_FINE;
            default:                                      return STAGE_VREF;
        endcase
    endfunction

    task automatic set_reads(input logic [3:0] reads, input logic [1:0] first_pattern,
                             input logic [1:0] later_pattern, input logic [3:0] first_spacing,
                             input logic [3:0] spacing, input logic gate_trial,
                             input logic lead_in, input logic self_sync);
        engine_reads         <= reads;
        engine_first_pattern <= first_pattern;
        engine_later_pattern <= later_pattern;
        engine_first_spacing <= first_spacing;
        engine_spacing       <= spacing;
        engine_gate_trial    <= gate_trial;
        engine_lead_in       <= lead_in;
        engine_self_sync     <= self_sync;
    endtask

    task automatic start_search(input logic find_first, input logic [6:0] from_even,
                                input logic [6:0] from_odd, input logic [3:0] size,
                                input logic refine, input logic refine_first,
                                input logic [6:0] low_even, input logic [6:0] high_even,
                                input logic [6:0] low_odd, input logic [6:0] high_odd);
        search_start        <= 1'b1;
        search_find_first   <= find_first;
        search_start_even   <= from_even;
        search_start_odd    <= from_odd;
        search_step         <= size;
        search_refine       <= refine;
        search_refine_first <= refine_first;
        search_low_even     <= low_even;
        search_high_even    <= high_even;
        search_low_odd      <= low_odd;
        search_high_odd     <= high_odd;
    endtask

    task automatic stop(input logic [2:0] stage, input logic [3:0] class_code);
        step           <= STEP_IDLE;
        phase          <= PHASE_SETUP;
        fail           <= 1'b1;
        fail_stage     <= stage;
        result_class   <= class_code;
        force_open     <= 1'b0;
        dq_cal         <= 1'b0;
    endtask

    task automatic record_gate_trial();
        if (any_word)
            gate_words_seen <= 1'b1;
        if (first_word_ok && short_burst_seen)
            gate_short_seen <= 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Next measurement or next stage
    // ------------------------------------------------------------------------

    task automatic next_measurement();
        logic       above_high;
        logic       at_end;
        logic       wrong_way;
        logic [5:0] trial;
        logic [5:0] next_offset;

        case (step)
            // Offset, both ends of the trim range first
            STEP_TRIM_LOW: begin
                step <= STEP_TRIM_HIGH;
                for (int s = 0; s < SAMPLERS; s++)
                    trim_now[s] <= 6'd63;
            end

            STEP_TRIM_HIGH: begin
                at_end    = 1'b0;
                wrong_way = 1'b0;
                for (int s = 0; s < SAMPLERS; s++) begin
                    above_high = (ones[s] >= HALF_COUNT);
                    if (above_high == above_low[s])
                        at_end = 1'b1;
                    else if (above_high)
                        wrong_way = 1'b1;
                end
                if (at_end) begin
                    stop(STAGE_OFFSET, CLASS_TRIM_END);
                end else if (wrong_way) begin
                    stop(STAGE_OFFSET, CLASS_NO_TRANSITION);
                end else begin
                    step      <= STEP_TRIM_SAR;
                    sar_index <= 3'd0;
                    for (int s = 0; s < SAMPLERS; s++)
                        trim_now[s] <= 6'd32;
                end
            end

            STEP_TRIM_SAR: begin
                if (sar_index == 3'd5) begin
                    dq_cal        <= 1'b0;
                    for (int s = 0; s < SAMPLERS; s++)
                        trim_now[s] <= closer[s] ? trim_now[s] : best_code[s];
                    stages_passed[0] <= 1'b1;
                    step             <= STEP_ALIGNED;
                    set_reads(4'd3, PATTERN_ALIGNED, PATTERN_ALIGNED, SEAMLESS, SEAMLESS, 1'b0, 1'b1, 1'b0);
                    start_search(1'b1, 7'd0, 7'd0, DELAY_STEP, 1'b1, 1'b0,
                                 7'd0, 7'd127, 7'd0, 7'd127);
                    phase <= PHASE_SEARCH;
                end else begin
                    // The trial bit stays only where the count was still high
                    sar_index <= sar_index + 3'd1;
                    trial      = 6'd32 >> sar_index;
                    for (int s = 0; s < SAMPLERS; s++)
                        trim_now[s] <= ((ones[s] >= HALF_COUNT) ? trim_now[s] : trim_now[s] & ~trial) |
                                       (trial >> 1);
                end
            end

            // Centre, aligned pattern for the lowest run, then PRBS7 inside it
            STEP_ALIGNED: begin
                if (even_active || odd_active) begin
                    even_code <= even_search_code;
                    odd_code  <= odd_search_code;
                end else if (centre_class != 4'd0) begin
                    stop(STAGE_CENTRE, centre_class);
                end else begin
                    step <= STEP_PRBS;
                    set_reads(4'd5, PATTERN_USER, PATTERN_USER, SEAMLESS, SEAMLESS, 1'b0, 1'b1, 1'b1);

                    // Search each phase only inside its own pattern-1 run,
                    // from its low end. The self-synchronised check also
                    // passes on the neighbouring beat just above that run,
                    // and the middle of a run clipped at code 0 can lie
                    // beyond the narrower PRBS7 eye.
                    start_search(1'b1, 7'd0, 7'd0, DELAY_STEP, 1'b1, 1'b0,
                                 even_low, even_high, odd_low, odd_high);
                    phase <= PHASE_SEARCH;
                end
            end

            STEP_PRBS: begin
                if (even_active || odd_active) begin
                    even_code <= even_search_code;
                    odd_code  <= odd_search_code;
                end else if (centre_class != 4'd0) begin
                    stop(STAGE_CENTRE, centre_class);
                end else begin
                    centre_even       <= run_middle(even_low, even_high);
                    centre_odd        <= run_middle(odd_low, odd_high);
                    even_code         <= run_middle(even_low, even_high);
                    odd_code          <= run_middle(odd_low, odd_high);
                    load_delay        <= 1'b1;
                    centre_from_code0 <= (even_low == 7'd0) || (odd_low == 7'd0);
                    stages_passed[1]  <= 1'b1;
                    force_open        <= 1'b0;
                    step              <= STEP_GATE_UP;
                    gate_offset       <= gate_low_limit;
                    gate_run_length   <= 6'd0;
                    gate_words_seen   <= 1'b0;
                    gate_short_seen   <= 1'b0;
                    set_reads(4'd2, PATTERN_SEEDED, PATTERN_SEEDED, GAPPED, COUNTED, 1'b1, 1'b0, 1'b0);
                end
            end

            // Gate, upward sweep until a run of two or more ends
            STEP_GATE_UP: begin
                if (trial_pass) begin
                    if (gate_run_length == 6'd0)
                        gate_run_edge <= gate_offset;
                    gate_run_length <= gate_run_length + 6'd1;
                end
                if ((!trial_pass && gate_run_length >= 6'd2) ||
                    (trial_pass && gate_offset == gate_high_limit && gate_run_length >= 6'd1)) begin
                    up_low          <= (gate_run_length == 6'd0) ? gate_offset : gate_run_edge;
                    up_high         <= trial_pass ? gate_offset : gate_offset - 6'd1;
                    next_offset      = trial_pass ? gate_offset : gate_offset - 6'd1;
                    next_offset      = (next_offset > gate_high_limit - 6'd3) ? gate_high_limit
                                                                              : next_offset + 6'd3;
                    gate_offset     <= next_offset;
                    gate_run_length <= 6'd0;
                    step            <= STEP_GATE_DOWN;
                end else if (gate_offset == gate_high_limit) begin
                    stop_gate();
                end else begin
                    if (!trial_pass)
                        gate_run_length <= 6'd0;
                    gate_offset <= gate_offset + 6'd1;
                end
            end

            // Gate, downward sweep from above the band
            STEP_GATE_DOWN: begin
                if (trial_pass) begin
                    if (gate_run_length == 6'd0)
                        gate_run_edge <= gate_offset;
                    gate_run_length <= gate_run_length + 6'd1;
                end
                if ((!trial_pass && gate_run_length >= 6'd2) ||
                    (trial_pass && gate_offset == gate_low_limit && gate_run_length >= 6'd1)) begin
                    if ((trial_pass ? gate_offset : gate_offset + 6'd1) == up_low &&
                        ((gate_run_length == 6'd0) ? gate_offset : gate_run_edge) == up_high) begin
                        gate_band_valid  <= 1'b1;
                        gate_band_low    <= up_low;
                        gate_band_high   <= up_high;
                        gate_offset      <= 6'((7'(up_low) + 7'(up_high) + 7'd1) >> 1);
                        load_gate        <= 1'b1;
                        gate_trained     <= 1'b1;
                        stages_passed[2] <= 1'b1;
                        step             <= STEP_FINE;
                        set_reads(4'd2, PATTERN_SEEDED, PATTERN_USER, GAPPED, GAPPED, 1'b0, 1'b0, 1'b0);
                        start_search(1'b0, centre_even, centre_odd, DELAY_STEP, 1'b1, 1'b0,
                                     7'd0, 7'd127, 7'd0, 7'd127);
                        phase <= PHASE_SEARCH;
                    end else begin
                        stop(STAGE_GATE, CLASS_NO_BAND);
                    end
                end else if (gate_offset == gate_low_limit) begin
                    stop_gate();
                end else begin
                    if (!trial_pass)
                        gate_run_length <= 6'd0;
                    gate_offset <= gate_offset - 6'd1;
                end
            end

            // Fine, gapped bursts scored from beat 0
            STEP_FINE: begin
                if (even_active || odd_active) begin
                    even_code <= even_search_code;
                    odd_code  <= odd_search_code;
                end else if (even_failed || odd_failed || !even_found || !odd_found) begin
                    stop(STAGE_FINE, CLASS_WRONG_BEAT);
                end else begin
                    even_code        <= run_middle(even_low, even_high);
                    odd_code         <= run_middle(odd_low, odd_high);
                    load_delay       <= 1'b1;
                    centre_runs      <= {1'b0, odd_high, 1'b0, odd_low, 1'b0, even_high, 1'b0, even_low};
                    stages_passed[3] <= 1'b1;
                    step             <= STEP_VREF;
                    start_search(1'b0, VREF_MIDDLE, VREF_MIDDLE, VREF_STEP, 1'b0, 1'b1,
                                 7'd0, VREF_TOP, 7'd0, VREF_TOP);
                    phase <= PHASE_SEARCH;
                end
            end

            // Vref, coarse steps both ways from code 50
            default: begin
                if (even_active) begin
                    vref_code <= even_search_code;
                end else if (!even_failed && even_found && even_low < VREF_MIDDLE &&
                             even_high > VREF_MIDDLE) begin
                    vref_code        <= run_middle(even_low, even_high);
                    load_vref        <= 1'b1;
                    stages_passed[4] <= 1'b1;
                    done             <= 1'b1;
                    step             <= STEP_IDLE;
                end else begin
                    stop(STAGE_VREF, CLASS_NO_EYE);
                end
            end
        endcase
    endtask

    // A sweep with no band: no word at all is a time-out, a right first word
    // cut short by the gate is a short burst, anything else is no band.
    task automatic stop_gate();
        if (!gate_words_seen)
            stop(STAGE_GATE, CLASS_TIME_OUT);
        else if (gate_short_seen)
            stop(STAGE_GATE, CLASS_SHORT_BURST);
        else
            stop(STAGE_GATE, CLASS_NO_BAND);
    endtask

endmodule
