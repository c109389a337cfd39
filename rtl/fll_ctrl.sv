module fll_ctrl #(
    parameter int BIAS_WAIT       = 256,
    parameter int BAND_WINDOW     = 128,
    parameter int PRESET_WAIT     = 16,
    parameter int SETTLE_WAIT     = 512,
    parameter int DELTA_WINDOW    = 1024,
    parameter int TOGGLE_WINDOW   = 512,
    parameter int TOGGLES         = 16,
    parameter int LOCK_WINDOW     = 256,
    parameter int LOCK_ENTER      = 3,
    parameter int LOCK_EXIT       = 5,
    parameter int ACQUIRE_WINDOWS = 16,
    parameter int TRIM_START      = 16,
    parameter int TRIM_PASSES     = 4,
    parameter int TRIM_SPREAD     = 3,
    parameter int TRIM_LOWEST     = 7,
    parameter int TRIM_HIGHEST    = 38,
    parameter int DELTA_MIN       = 8,
    // each on window of the toggles is followed by 1 to 127 uncounted REF cycles still on (a 7-bit
    // LFSR), so that the DIV phase at the window edges does not repeat from toggle to toggle
    parameter logic [6:0] GAP_SEED = 7'h5a,
    // a new trim code is taken one step every RAMP_WAIT REF cycles
    parameter int RAMP_WAIT       = 16,
    // 256 * DELTA_WINDOW * K_target / (TOGGLES * f_ref), K_target = 2*pi*0.70 MHz. The loop's
    // unity-gain frequency lies up to 30 % above K_v, so this aim centres it in 0.5 to 1 MHz.
    parameter int LAG_SCALE       = 288
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] m,
    input  logic       en,
    input  logic       div,
    input  logic       vc_high,
    input  logic       vc_low,
    output logic [2:0] band,
    output logic [4:0] trim,
    output logic       step,
    output logic       step_y,
    output logic [3:0] p,
    output logic       s,
    output logic       pre,
    output logic       en_core,
    output logic       lock,
    output logic       cal_done,
    output logic       cal_fail
);

    localparam logic [4:0] M_RESET = 5'd16;
    // the lowest trim code in use
    localparam logic [4:0] TRIM_FLOOR = 5'd8;
    localparam int DELTA_SHARE = TOGGLES * TOGGLE_WINDOW / (2 * DELTA_WINDOW);
    localparam logic signed [12:0] LOCK_TARGET = 13'(LOCK_WINDOW);
    localparam logic signed [12:0] ENTER_LIMIT = 13'(LOCK_ENTER);
    localparam logic signed [12:0] EXIT_LIMIT  = 13'(LOCK_EXIT);
    localparam logic signed [12:0] DELTA_LIMIT = 13'(DELTA_MIN);

    typedef enum logic [4:0] {
        IDLE,
        BIAS,
        SEARCH_SET,
        SEARCH_COUNT,
        SEARCH_STORE,
        PICK,
        PICK_DONE,
        PRESET,
        TRACK,
        TRIM_OFF,
        TRIM_ON_SETTLE,
        TRIM_ON,
        TRIM_TOGGLE,
        TRIM_GAP,
        TRIM_LAG,
        TRIM_PRODUCT,
        TRIM_RANGE,
        TRIM_DIVIDE,
        TRIM_APPLY,
        TRIM_RAMP,
        TRIM_SETTLE,
        FAIL
    } state_t;

    // reset release and input synchronisers

    logic [1:0] rst_sync;
    logic       rst_core_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_core_n = rst_sync[1];

    logic [1:0] en_sync, high_sync, low_sync;

    always_ff @(posedge clk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            en_sync   <= 2'b00;
            high_sync <= 2'b00;
            low_sync  <= 2'b00;
        end else begin
            en_sync   <= {en_sync[0], en};
            high_sync <= {high_sync[0], vc_high};
            low_sync  <= {low_sync[0], vc_low};
        end
    end

    // div domain gray counter, held in reset by en_core, which also falls with rst_n

    logic [4:0] div_binary, div_gray;

    always_ff @(posedge div or negedge en_core) begin
        if (!en_core) begin
            div_binary <= 5'd0;
            div_gray   <= 5'd0;
        end else begin
            div_binary <= div_binary + 5'd1;
            div_gray   <= (div_binary + 5'd1) ^ ((div_binary + 5'd1) >> 1);
        end
    end

    // gray word into the ref domain, differenced every cycle

    logic [4:0] gray_meta, gray_sync, count_last, count_now, edges;

    always_ff @(posedge clk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            gray_meta  <= 5'd0;
            gray_sync  <= 5'd0;
            count_last <= 5'd0;
            edges      <= 5'd0;
        end else begin
            gray_meta  <= div_gray;
            gray_sync  <= gray_meta;
            count_last <= count_now;
            edges      <= count_now - count_last;
        end
    end

    always_comb begin
        for (int i = 0; i < 5; i++) count_now[i] = ^(gray_sync >> i);
    end

    // window accumulator

    logic [11:0] window_count, window_total;
    logic [10:0] timer;
    logic [11:0] last_count;

    always_comb begin
        if (window_count + {7'd0, edges} > 13'd4095) window_total = 12'd4095;
        else                                         window_total = window_count + {7'd0, edges};
    end

    // divide ratio

    // A value of m is accepted once it has held for two cycles. It is applied when the sequencer
    // can pick the band again, so that p, s and band change together and no band count spans two
    // ratios.
    logic [4:0] m_reg, m_last, m_next, m_new;
    logic       m_write, m_hold, m_take;

    assign m_write = (m >= 5'd10) && (m <= 5'd16) && (m == m_last) && (m != m_next);
    assign m_new   = m_write ? m : m_next;

    always_ff @(posedge clk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            m_reg  <= M_RESET;
            m_last <= M_RESET;
            m_next <= M_RESET;
        end else begin
            m_last <= m;
            m_next <= m_new;
            if (m_take) m_reg <= m_new;
        end
    end

    assign p = m_reg[4:1];
    assign s = m_reg[0];

    // sequencer and datapath registers

    state_t      state;
    logic [2:0]  search_band, search_last, pick_index, best_band;
    logic [11:0] best_error, pick_error;
    logic        best_above;
    logic        good, counting, trim_final;
    logic [4:0]  unlocked_windows;
    logic        high_all, low_all;
    logic [2:0]  pass;
    logic [4:0]  toggle;
    logic [6:0]  gap;
    logic [4:0]  trim_goal;
    logic        repick;

    logic [11:0] band_table [8];
    logic [11:0] target;
    logic signed [12:0] delta_count, delta_now;
    logic signed [16:0] lag_sum;
    logic [16:0] lag_size;
    logic [11:0] lag, delta_size;
    logic [26:0] work;
    logic [3:0]  steps;

    assign target = {m_reg, 7'd0};

    always_comb begin
        case (state)
            SEARCH_SET, SEARCH_COUNT, PICK: m_hold = 1'b1;
            SEARCH_STORE:                   m_hold = steps != 4'd0;
            default:                        m_hold = 1'b0;
        endcase
    end

    assign m_take = (m_new != m_reg) && !(en_sync[1] && m_hold);
    assign repick = m_take && state != IDLE && state != BIAS && state != SEARCH_SET
                    && state != SEARCH_COUNT && state != SEARCH_STORE;

    // lock detector limits

    logic signed [12:0] lock_error;
    logic               lock_inside, lock_outside, lock_far_below;

    assign lock_error     = $signed({1'b0, window_total}) - LOCK_TARGET;
    assign lock_inside    = (lock_error <= ENTER_LIMIT) && (lock_error >= -ENTER_LIMIT);
    assign lock_outside   = (lock_error > EXIT_LIMIT) || (lock_error < -EXIT_LIMIT);
    assign lock_far_below = window_total <= 12'(LOCK_WINDOW - LOCK_WINDOW / 8);

    // band table

    // The table turns like a ring, and band_table[0] always holds band table_head. The search
    // turns it until the band being counted is at the head, and the pick reads the head while
    // it turns the table once round, so there is no read or write decoder.
    logic [2:0] table_head;
    logic       table_turn;
    logic [12:0] pick_difference;

    assign table_turn = state == PICK
                        || ((state == SEARCH_SET || state == SEARCH_COUNT) && table_head != search_band);

    always_ff @(posedge clk or negedge rst_core_n) begin
        if (!rst_core_n)     table_head <= 3'd0;
        else if (table_turn) table_head <= table_head + 3'd1;
    end

    assign pick_difference = {1'b0, band_table[0]} - {1'b0, target};
    assign pick_error      = pick_difference[12] ? 12'(-pick_difference) : pick_difference[11:0];

    // shared shift-and-add multiplier

    // One adder serves the band table (count times M, five steps) and the trim (lag times
    // trim * LAG_SCALE, twelve steps). The multiplier's bits leave the top of lag.
    logic [13:0] trim_scaled, addend;
    logic [26:0] product_next;

    assign trim_scaled  = 14'(trim) * 14'(LAG_SCALE);
    assign addend       = (state == SEARCH_STORE) ? {2'd0, last_count} : trim_scaled;
    assign product_next = {work[25:0], 1'b0} + (lag[11] ? {13'd0, addend} : 27'd0);

    // restoring divider

    // work[26:7] holds the partial remainder above the dividend bits still to come, and each
    // step shifts a quotient bit into work[7]. After seven steps work[13:7] is
    // floor(product / (128 * delta)), twice the code, and the code is rounded from it.
    logic [12:0] divide_top;
    logic        divide_fits;
    logic [26:0] divide_next;
    logic [6:0]  quotient;

    assign divide_top  = work[25:13];
    assign divide_fits = divide_top >= {1'b0, delta_size};
    assign divide_next = {divide_fits ? divide_top - {1'b0, delta_size} : divide_top, work[12:7],
                          divide_fits, work[5:0], 1'b0};
    assign quotient    = 7'((8'(work[13:7]) + 8'd1) >> 1);

    // trim arithmetic

    logic [4:0] trim_new, trim_mean;
    logic [6:0] trim_move;

    assign delta_now  = $signed({1'b0, window_total}) - delta_count;
    assign delta_size = delta_count[12] ? 12'(-delta_count) : 12'(delta_count);
    assign lag_size   = lag_sum[16] ? 17'(-lag_sum) : 17'(lag_sum);

    assign trim_new  = (quotient < 7'(TRIM_FLOOR)) ? TRIM_FLOOR : (quotient > 7'd31) ? 5'd31 : quotient[4:0];
    assign trim_move = (trim_new > trim) ? 7'(trim_new - trim) : 7'(trim - trim_new);
    assign trim_mean = 5'((6'(trim) + 6'(trim_new) + 6'd1) >> 1);

    // datapath, written before it is read, so without reset

    always_ff @(posedge clk) begin
        case (state)

            SEARCH_COUNT: begin
                if (timer == 11'd0 && counting) begin
                    lag   <= {m_reg, 7'd0};
                    work  <= '0;
                    steps <= 4'd4;
                end
            end

            SEARCH_STORE: begin
                work  <= product_next;
                lag   <= {lag[10:0], 1'b0};
                steps <= steps - 4'd1;
            end

            PICK: begin
                if (pick_index == 3'd0 || pick_error < best_error) begin
                    best_error <= pick_error;
                    best_band  <= table_head;
                    best_above <= !pick_difference[12] && pick_difference != '0;
                end
            end

            // N_off is kept in delta_count until N_on is counted
            TRIM_OFF: begin
                if (timer == 11'd0) delta_count <= $signed({1'b0, window_total});
            end

            TRIM_ON: begin
                if (timer == 11'd0) begin
                    delta_count <= delta_now;
                    lag_sum     <= 17'(DELTA_SHARE) * {{4{delta_now[12]}}, delta_now};
                end
            end

            // off windows add and on windows subtract
            TRIM_TOGGLE: begin
                if (timer == 11'd0) begin
                    if (step) lag_sum <= lag_sum - $signed({5'd0, window_total});
                    else      lag_sum <= lag_sum + $signed({5'd0, window_total});
                end
            end

            TRIM_LAG: begin
                lag   <= (lag_size > 17'd4095) ? 12'd4095 : lag_size[11:0];
                work  <= '0;
                steps <= 4'd11;
            end

            TRIM_PRODUCT: begin
                work  <= product_next;
                lag   <= {lag[10:0], 1'b0};
                steps <= steps - 4'd1;
            end

            TRIM_RANGE: steps <= 4'd6;

            TRIM_DIVIDE: begin
                work  <= divide_next;
                steps <= steps - 4'd1;
            end

            default: ;

        endcase
    end

    always_ff @(posedge clk) begin
        if (table_turn) begin
            for (int i = 0; i < 7; i++) band_table[i] <= band_table[i + 1];
            band_table[7] <= band_table[0];
        end else if (state == SEARCH_STORE && steps == 4'd0) begin
            band_table[0] <= (product_next[26:12] != '0) ? 12'd4095 : product_next[11:0];
        end
    end

    // sequencer

    always_ff @(posedge clk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            state            <= IDLE;
            band             <= 3'd3;
            trim             <= 5'(TRIM_START);
            step             <= 1'b0;
            step_y           <= 1'b0;
            pre              <= 1'b0;
            en_core          <= 1'b0;
            lock             <= 1'b0;
            cal_done         <= 1'b0;
            cal_fail         <= 1'b0;
            timer            <= 11'd0;
            window_count     <= 12'd0;
            last_count       <= 12'd0;
            search_band      <= 3'd0;
            search_last      <= 3'd0;
            pick_index       <= 3'd0;
            good             <= 1'b0;
            counting         <= 1'b0;
            trim_final       <= 1'b0;
            unlocked_windows <= 5'd0;
            high_all         <= 1'b0;
            low_all          <= 1'b0;
            pass             <= 3'd0;
            toggle           <= 5'd0;
            gap              <= GAP_SEED;
            trim_goal        <= 5'(TRIM_START);
        end else if (!en_sync[1]) begin
            state    <= IDLE;
            band     <= 3'd3;
            trim     <= 5'(TRIM_START);
            step     <= 1'b0;
            step_y   <= 1'b0;
            pre      <= 1'b0;
            en_core  <= 1'b0;
            lock     <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            good     <= 1'b0;
            counting <= 1'b0;
        end else if (repick) begin
            // a new M picks the band again from the table, whatever the sequencer was doing
            window_count <= window_total;
            lock         <= 1'b0;
            step         <= 1'b0;
            cal_fail     <= 1'b0;
            pick_index   <= 3'd0;
            state        <= PICK;
        end else begin
            window_count <= window_total;
            if (timer != 11'd0) timer <= timer - 11'd1;

            case (state)

                IDLE: begin
                    en_core <= 1'b1;
                    timer   <= 11'(BIAS_WAIT - 1);
                    state   <= BIAS;
                end

                BIAS: begin
                    if (timer == 11'd0) begin
                        search_band <= 3'd0;
                        search_last <= 3'd7;
                        state       <= SEARCH_SET;
                    end
                end

                // preset vctrl, select the band, then count it
                SEARCH_SET: begin
                    pre          <= 1'b1;
                    band         <= search_band;
                    timer        <= 11'(PRESET_WAIT - 1);
                    window_count <= 12'd0;
                    state        <= SEARCH_COUNT;
                end

                SEARCH_COUNT: begin
                    if (timer == 11'd0 && !counting) begin
                        timer        <= 11'(BAND_WINDOW - 1);
                        window_count <= 12'd0;
                        counting     <= 1'b1;
                    end else if (timer == 11'd0) begin
                        counting   <= 1'b0;
                        last_count <= window_total;
                        state      <= SEARCH_STORE;
                    end
                end

                // oscillator cycles in the window, count times M
                SEARCH_STORE: begin
                    if (steps == 4'd0) begin
                        if (search_band == search_last) begin
                            pick_index <= 3'd0;
                            state      <= PICK;
                        end else begin
                            search_band <= search_band + 3'd1;
                            state       <= SEARCH_SET;
                        end
                    end
                end

                // nearest band to M*f_ref, one entry a cycle
                PICK: begin
                    if (pick_index == 3'd7) state <= PICK_DONE;
                    else                    pick_index <= pick_index + 3'd1;
                end

                PICK_DONE: begin
                    if ({best_error, 3'd0} > {3'd0, target}) begin
                        pre      <= 1'b0;
                        lock     <= 1'b0;
                        cal_fail <= 1'b1;
                        state    <= FAIL;
                    end else begin
                        step_y <= best_above;
                        if (best_band != band || pre) begin
                            band  <= best_band;
                            pre   <= 1'b1;
                            timer <= 11'(PRESET_WAIT - 1);
                            state <= PRESET;
                        end else begin
                            timer        <= 11'(LOCK_WINDOW - 1);
                            window_count <= 12'd0;
                            state        <= TRACK;
                        end
                        good             <= 1'b0;
                        unlocked_windows <= 5'd0;
                        high_all         <= 1'b1;
                        low_all          <= 1'b1;
                    end
                end

                PRESET: begin
                    if (timer == 11'd0) begin
                        pre          <= 1'b0;
                        timer        <= 11'(LOCK_WINDOW - 1);
                        window_count <= 12'd0;
                        high_all     <= 1'b1;
                        low_all      <= 1'b1;
                        state        <= TRACK;
                    end
                end

                // lock detector
                TRACK: begin
                    high_all <= high_all & high_sync[1];
                    low_all  <= low_all & low_sync[1];
                    if (timer == 11'd0) begin
                        last_count   <= window_total;
                        timer        <= 11'(LOCK_WINDOW - 1);
                        window_count <= 12'd0;
                        high_all     <= 1'b1;
                        low_all      <= 1'b1;
                        if (lock_far_below) begin
                            lock        <= 1'b0;
                            good        <= 1'b0;
                            search_band <= 3'd0;
                            search_last <= 3'd7;
                            state       <= SEARCH_SET;
                        end else if ((high_all & high_sync[1]) || (low_all & low_sync[1])
                                     || (lock && lock_outside)
                                     || (!lock && !lock_inside
                                         && unlocked_windows == 5'(ACQUIRE_WINDOWS - 1))) begin
                            // refresh the neighbours and pick again
                            lock        <= 1'b0;
                            good        <= 1'b0;
                            search_band <= (band == 3'd0) ? 3'd0 : band - 3'd1;
                            search_last <= (band == 3'd7) ? 3'd7 : band + 3'd1;
                            state       <= SEARCH_SET;
                        end else if (lock_inside) begin
                            good             <= 1'b1;
                            unlocked_windows <= 5'd0;
                            if (!cal_done && good) begin
                                // STEP moves CKOUT by several %, so lock waits for the trim's end
                                good       <= 1'b0;
                                pass       <= 3'd0;
                                trim_final <= 1'b0;
                                timer      <= 11'(DELTA_WINDOW - 1);
                                state      <= TRIM_OFF;
                            end else if (good || lock) begin
                                lock <= 1'b1;
                            end
                        end else if (!lock) begin
                            good             <= 1'b0;
                            unlocked_windows <= unlocked_windows + 5'd1;
                        end
                    end
                end

                // trim, step off then on
                TRIM_OFF: begin
                    if (timer == 11'd0) begin
                        step  <= 1'b1;
                        timer <= 11'(SETTLE_WAIT - 1);
                        state <= TRIM_ON_SETTLE;
                    end
                end

                TRIM_ON_SETTLE: begin
                    if (timer == 11'd0) begin
                        timer        <= 11'(DELTA_WINDOW - 1);
                        window_count <= 12'd0;
                        state        <= TRIM_ON;
                    end
                end

                TRIM_ON: begin
                    if (timer == 11'd0) begin
                        step         <= 1'b0;
                        toggle       <= 5'd0;
                        timer        <= 11'(TOGGLE_WINDOW - 1);
                        window_count <= 12'd0;
                        state        <= TRIM_TOGGLE;
                    end
                end

                TRIM_TOGGLE: begin
                    if (timer == 11'd0) begin
                        timer        <= 11'(TOGGLE_WINDOW - 1);
                        window_count <= 12'd0;
                        if (toggle == 5'(TOGGLES - 1)) begin
                            step  <= 1'b0;
                            state <= TRIM_LAG;
                        end else if (step) begin
                            // the on window is counted, and the loop stays on for the gap
                            timer <= 11'(gap) - 11'd1;
                            gap   <= {gap[5:0], gap[6] ^ gap[5]};
                            state <= TRIM_GAP;
                        end else begin
                            step   <= 1'b1;
                            toggle <= toggle + 5'd1;
                        end
                    end
                end

                // Without the gap the DIV phase at the window edges takes only one or two values
                // whenever an on window advances it by close to a whole or a half number of DIV
                // periods, and the counts' edge errors then add up instead of averaging out.
                TRIM_GAP: begin
                    if (timer == 11'd0) begin
                        step         <= 1'b0;
                        toggle       <= toggle + 5'd1;
                        timer        <= 11'(TOGGLE_WINDOW - 1);
                        window_count <= 12'd0;
                        state        <= TRIM_TOGGLE;
                    end
                end

                // the step must move the lock by DELTA_MIN or more, and the way step_y says
                TRIM_LAG: begin
                    if (delta_size < 12'(DELTA_MIN) || delta_count[12] == step_y) begin
                        lock     <= 1'b0;
                        cal_fail <= 1'b1;
                        state    <= FAIL;
                    end else begin
                        state <= TRIM_PRODUCT;
                    end
                end

                // round(trim * lag * LAG_SCALE / (256 * delta)) by shift and add, then division
                TRIM_PRODUCT: begin
                    if (steps == 4'd0) state <= TRIM_RANGE;
                end

                // twice the code at 128 or more is a code of 64 or more, far above TRIM_HIGHEST
                TRIM_RANGE: begin
                    if (work[26:14] >= {1'b0, delta_size}) begin
                        lock     <= 1'b0;
                        cal_fail <= 1'b1;
                        state    <= FAIL;
                    end else begin
                        state <= TRIM_DIVIDE;
                    end
                end

                TRIM_DIVIDE: begin
                    if (steps == 4'd0) state <= TRIM_APPLY;
                end

                // A code past either end is held at the end while that leaves 0.82 to 1.14 of the aim. The
                // lags are counted in whole DIV edges, so the last pass may still move the code by
                // a few. It then takes the mean of its two estimates, and a wider move fails.
                // The summed lag falls as the square of the code that it is measured at, while the
                // count error of each window does not, so an estimate taken at TRIM 16 spreads about
                // four times as many codes as one taken at TRIM 8. An estimate below TRIM_LOWEST
                // ends the calibration only when it was measured at the lowest code or in the last
                // pass; measured higher, it takes the trim to the lowest code, and the next pass
                // measures there.
                TRIM_APPLY: begin
                    if ((quotient < 7'(TRIM_LOWEST) && (trim <= TRIM_FLOOR || pass == 3'(TRIM_PASSES - 1)))
                        || quotient > 7'(TRIM_HIGHEST)
                        || (trim_move > 7'(TRIM_SPREAD) && pass == 3'(TRIM_PASSES - 1))) begin
                        lock     <= 1'b0;
                        cal_fail <= 1'b1;
                        state    <= FAIL;
                    end else if (quotient < 7'(TRIM_LOWEST)) begin
                        trim_goal  <= TRIM_FLOOR;
                        pass       <= pass + 3'd1;
                        trim_final <= 1'b0;
                        timer      <= 11'(RAMP_WAIT - 1);
                        state      <= TRIM_RAMP;
                    end else if (trim_move > 7'd1 && pass == 3'(TRIM_PASSES - 1)) begin
                        trim_goal  <= trim_mean;
                        pass       <= pass + 3'd1;
                        trim_final <= 1'b1;
                        timer      <= 11'(RAMP_WAIT - 1);
                        state      <= TRIM_RAMP;
                    end else begin
                        // A wider move goes halfway, because the lag measured at one code
                        // overshoots at the next: at ss and M = 15 the estimates swung between 16
                        // and 18 from 18 and 16 until the last pass moved by four and failed.
                        trim_goal  <= (trim_move <= 7'd1) ? trim_new : trim_mean;
                        pass       <= pass + 3'd1;
                        trim_final <= trim_move <= 7'd1;
                        timer      <= 11'(RAMP_WAIT - 1);
                        state      <= TRIM_RAMP;
                    end
                end

                // A code taken at once moves the charging current by up to a half while one hold
                // still carries the old current, and VCTRL jumped by 0.16 V in the logic bench's
                // plant on a move from 16 to 8. One code at a time splits such a jump into steps.
                TRIM_RAMP: begin
                    if (trim == trim_goal) begin
                        timer <= 11'(SETTLE_WAIT - 1);
                        state <= TRIM_SETTLE;
                    end else if (timer == 11'd0) begin
                        trim  <= (trim_goal > trim) ? trim + 5'd1 : trim - 5'd1;
                        timer <= 11'(RAMP_WAIT - 1);
                    end
                end

                TRIM_SETTLE: begin
                    if (timer == 11'd0) begin
                        window_count <= 12'd0;
                        if (trim_final) begin
                            cal_done         <= 1'b1;
                            good             <= 1'b0;
                            unlocked_windows <= 5'd0;
                            timer            <= 11'(LOCK_WINDOW - 1);
                            high_all         <= 1'b1;
                            low_all          <= 1'b1;
                            state            <= TRACK;
                        end else begin
                            timer <= 11'(DELTA_WINDOW - 1);
                            state <= TRIM_OFF;
                        end
                    end
                end

                FAIL: begin
                    step <= 1'b0;
                    pre  <= 1'b0;
                    lock <= 1'b0;
                end

                default: state <= IDLE;

            endcase
        end
    end

endmodule
