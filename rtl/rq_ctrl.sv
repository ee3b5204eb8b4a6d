// Rhizo-Quad loop controller

`timescale 1ns / 1ps

module rq_ctrl #(
    // 0 for varactors whose frequency falls as VCTRL rises: the band step on VLO or VHI reverses
    parameter bit KVCO_POSITIVE = 1'b1
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       phok,
    input  logic       vlo,
    input  logic       vhi,
    input  logic       amphi,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       wr,
    output logic [7:0] rdata,
    output logic       bias_en,
    output logic       vco_en,
    output logic [2:0] band,
    output logic [3:0] amp,
    output logic       hold,
    output logic       cp_en,
    output logic [1:0] cp_trim,
    output logic       locked,
    output logic       cal_fail,
    output logic       lol
);

    // sequence lengths in reference cycles
    // 104 cycles give the bias its 1 us up to 104 MHz.
    localparam int BIAS_CYCLES = 104;
    // HOLD's precharge has 0.3 us in the lock-time budget (Rhizo-Quad architecture, Loop);
    // 64 cycles give it twice that at 102 MHz.
    localparam int PRECHARGE_CYCLES = 64;
    localparam int SETTLE_CYCLES = 8;
    localparam int COARSE_CYCLES = 64;
    localparam int FINE_CYCLES = 256;
    localparam int LOCK_WINDOW_CYCLES = 128;
    localparam int LOCK_WINDOWS = 4;
    localparam int MONITOR_CYCLES = 64;
    // The amplitude search waits 16 cycles for the oscillator to start, then takes 10 cycles a
    // bit: the output register and amphi's synchroniser take 3 of them, leaving 7 for the tail
    // step, the detector and its comparator on the reference clock. 16 + 4 x 10 fits in the 64.
    localparam int AMP_START_CYCLES = 16;
    localparam int AMP_STEP_CYCLES = 10;
    // reference cycles without a divided edge once the oscillator runs
    localparam int NO_DIVIDED_CYCLES = 16;

    // watchdog lengths in divided cycles
    // The reference is lost after 16 divided cycles without a reference edge. The synchroniser
    // and the comparison take 3 of them, so 13 quiet cycles of the synchronised count are left.
    localparam int LOSS_CYCLES = 16;
    localparam int WATCHDOG_LATENCY = 3;
    localparam int QUIET_CYCLES = LOSS_CYCLES - WATCHDOG_LATENCY;
    localparam int RETURN_EDGES = 8;

    // more divided edges than this in one reference cycle means reference edges went missing
    localparam int GAP_EDGES = 4;

    // first trial band and the pump's default code
    localparam logic [2:0] START_BAND = 3'd4;
    localparam logic [1:0] DEFAULT_TRIM = 2'b01;
    // The start-up amplitude search runs in the highest band, which has the least tank loss: the
    // start code's 72 tail units a side give ss the most start-up margin there while ff's drains
    // stay inside 1.95 V (hand runs at schematic level).
    localparam logic [2:0] START_UP_BAND = 3'd0;
    localparam logic [3:0] START_CODE = 4'b1000;

    // register addresses
    localparam logic [3:0] ADDRESS_CTRL = 4'h0;
    localparam logic [3:0] ADDRESS_STATUS = 4'h1;
    localparam logic [3:0] ADDRESS_LAST_D = 4'h2;
    localparam logic [3:0] ADDRESS_AMP = 4'h3;

    typedef enum logic [2:0] {
        IDLE,
        BIAS,
        VCO,
        SEARCH,
        AMP,
        TRACK,
        LOCKED,
        FAIL
    } state_t;

    function automatic [3:0] binary_to_gray(input [3:0] binary);
        binary_to_gray = binary ^ (binary >> 1);
    endfunction

    function automatic [3:0] gray_to_binary(input [3:0] gray);
        gray_to_binary = {gray[3], gray[3] ^ gray[2], gray[3] ^ gray[2] ^ gray[1], ^gray};
    endfunction

    // reset synchronisers, asserted at once and released on the clock
    logic [1:0] ref_reset_pipe;
    logic [1:0] div_reset_pipe;
    wire ref_rst_n = ref_reset_pipe[1];
    wire div_rst_n = div_reset_pipe[1];

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset_pipe <= 2'b00;
        else ref_reset_pipe <= {ref_reset_pipe[0], 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) div_reset_pipe <= 2'b00;
        else div_reset_pipe <= {div_reset_pipe[0], 1'b1};

    // ---------------- divided-clock domain ----------------

    // divided count, in Gray code for the crossing
    // Four bits suffice: the reference domain takes the count's change every cycle, and a
    // longer gap than the watchdog allows is flagged by the watchdog.
    logic [3:0] div_count;
    logic [3:0] div_gray;
    wire  [3:0] div_count_next = div_count + 4'd1;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            div_count <= '0;
            div_gray <= '0;
        end else begin
            div_count <= div_count_next;
            div_gray <= binary_to_gray(div_count_next);
        end

    // reference watchdog
    // It watches a Gray count of reference edges: a sample taken on a reference edge reads the
    // count before or after it, never an older one, so edges that land on the divided clock's
    // cannot read as no edge, as a parity toggle's can. Its loss is flagged here, because the
    // reference domain stops with its clock. The flag falls only after RETURN_EDGES changes of
    // the count, so the reference domain sees it after the reference comes back.
    logic [3:0] ref_gray;
    logic [3:0] ref_first, ref_sync, ref_last;
    logic [3:0] quiet_cycles;
    logic [3:0] return_edges;
    logic       ref_lost;
    wire        ref_moved = ref_sync != ref_last;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            ref_first <= '0;
            ref_sync <= '0;
            ref_last <= '0;
            quiet_cycles <= '0;
            return_edges <= '0;
            ref_lost <= 1'b0;
        end else begin
            ref_first <= ref_gray;
            ref_sync <= ref_first;
            ref_last <= ref_sync;

            if (ref_moved) quiet_cycles <= '0;
            else if (quiet_cycles != 4'(QUIET_CYCLES)) quiet_cycles <= quiet_cycles + 4'd1;

            if (!ref_lost) begin
                return_edges <= '0;
                if (!ref_moved && quiet_cycles == 4'(QUIET_CYCLES - 1)) ref_lost <= 1'b1;
            end else if (ref_moved) begin
                return_edges <= return_edges + 4'd1;
                if (return_edges == 4'(RETURN_EDGES - 1)) ref_lost <= 1'b0;
            end
        end

    // ---------------- reference domain ----------------

    // registers
    logic       enable;
    logic       auto_relock;
    logic       band_override;
    logic [2:0] band_value;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            enable <= 1'b1;
            auto_relock <= 1'b1;
            band_override <= 1'b0;
            band_value <= START_BAND;
            cp_trim <= DEFAULT_TRIM;
        end else if (wr && addr == ADDRESS_CTRL) begin
            enable <= wdata[0];
            auto_relock <= wdata[1];
            band_override <= wdata[2];
            band_value <= wdata[5:3];
            cp_trim <= wdata[7:6];
        end

    // reference count, in Gray code for the watchdog
    logic [3:0] ref_count;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            ref_count <= '0;
            ref_gray <= '0;
        end else begin
            ref_count <= ref_count + 4'd1;
            ref_gray <= binary_to_gray(ref_count + 4'd1);
        end

    // divided count sampled on the falling edge
    // While PHOK holds, every divided edge lies within about 1 ns of a rising reference edge,
    // so the falling edge samples the count at least 3.9 ns from any change and D reads exact.
    logic [3:0] gray_first;

    always_ff @(negedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) gray_first <= '0;
        else gray_first <= div_gray;

    // synchronisers
    logic [3:0] gray_sync;
    logic [1:0] vlo_pipe, vhi_pipe, amphi_pipe, lost_pipe, phok_pipe;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_sync <= '0;
            vlo_pipe <= '0;
            vhi_pipe <= '0;
            amphi_pipe <= '0;
            lost_pipe <= '0;
            phok_pipe <= '0;
        end else begin
            gray_sync <= gray_first;
            vlo_pipe <= {vlo_pipe[0], vlo};
            vhi_pipe <= {vhi_pipe[0], vhi};
            amphi_pipe <= {amphi_pipe[0], amphi};
            lost_pipe <= {lost_pipe[0], ref_lost};
            phok_pipe <= {phok_pipe[0], phok};
        end

    // divided edges in each reference cycle
    logic [3:0] div_seen, div_last;
    logic [2:0] div_step;
    logic       gap;
    wire  [3:0] div_change = div_seen - div_last;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            div_seen <= '0;
            div_last <= '0;
            div_step <= '0;
            gap <= 1'b0;
        end else begin
            div_seen <= gray_to_binary(gray_sync);
            div_last <= div_seen;
            div_step <= div_change > 4'(GAP_EDGES) ? 3'd0 : div_change[2:0];
            gap <= lost_pipe[1] || div_change > 4'(GAP_EDGES);
        end

    // qualify the monitor over a run of cycles
    logic [6:0] vlo_run, vhi_run;
    wire vlo_qualified = vlo_run == 7'(MONITOR_CYCLES);
    wire vhi_qualified = vhi_run == 7'(MONITOR_CYCLES);

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            vlo_run <= '0;
            vhi_run <= '0;
        end else begin
            if (!vlo_pipe[1]) vlo_run <= '0;
            else if (!vlo_qualified) vlo_run <= vlo_run + 7'd1;
            if (!vhi_pipe[1]) vhi_run <= '0;
            else if (!vhi_qualified) vhi_run <= vhi_run + 7'd1;
        end

    // sequencer, band search and lock detector
    state_t     state;
    logic [8:0] timer;
    logic       settling;
    logic       fine;
    logic       fine_upper;
    logic       deciding;
    logic [1:0] bit_index;
    logic [2:0] search_band;
    logic [9:0] window_error;
    logic [8:0] lower_error, upper_error;
    logic       search_after_precharge;
    logic       band_step_used;
    logic [7:0] phase_count;
    logic [7:0] phase_offset;
    logic       moved_low, moved_high;
    logic       phok_failed, phok_failed_before;
    logic [1:0] clean_windows;
    logic [6:0] window_timer;
    logic [4:0] div_quiet;
    logic [7:0] last_d;
    logic       locked_flag, cal_fail_flag, lol_flag, no_divided_flag;
    logic [3:0] amp_code;
    logic [3:0] amp_trial;
    logic [3:0] amp_timer;
    logic       amp_stepping;

    wire [8:0] window_length = fine ? 9'(FINE_CYCLES) : 9'(COARSE_CYCLES);
    wire       window_done = !settling && timer == window_length;
    // window_error is the divided count minus the window's length
    wire       fast = !window_error[9] && window_error != '0;
    wire [2:0] trial_bit = 3'b001 << bit_index;
    wire [2:0] next_trial_bit = trial_bit >> 1;
    // keep the trial bit when the oscillator runs fast
    wire [2:0] coarse_kept = fast ? search_band : search_band & ~trial_bit;
    wire [8:0] error_size = window_error[9] ? 9'(-window_error) : window_error[8:0];
    // D, phase_count, is the divided count less the reference count since TRACK. phase_offset is
    // D less its value when the windows began: they hold it within +-1, and a move from -1 to +1
    // or back counts as 2. Both accumulate a cycle at a time, so no subtraction lies in the path.
    wire [7:0] phase_step = {5'd0, div_step} - 8'd1;
    wire       offset_low = phase_offset == 8'hff;
    wire       offset_high = phase_offset == 8'd1;
    wire       moved_by_two = !(phase_offset == 8'd0 || offset_low || offset_high)
                              || ((moved_low || offset_low) && (moved_high || offset_high));
    wire       phok_held = phok_pipe[1];
    wire       monitor_quiet = !vlo_pipe[1] && !vhi_pipe[1];
    wire       monitor_qualified = vlo_qualified || vhi_qualified;
    // the step toward the window's centre goes to a band of lower frequency
    wire       lower_band = vlo_qualified == KVCO_POSITIVE;
    wire       window_end = window_timer == 7'(LOCK_WINDOW_CYCLES - 1);
    wire [2:0] band_now = band_override ? band_value : search_band;
    // the oscillator starts in the start-up band when a full band search follows
    wire       start_up = state == VCO && search_after_precharge && !band_override;
    wire [2:0] band_drive = start_up ? START_UP_BAND : band_now;
    wire       amp_step_end = amp_stepping && amp_timer == 4'(AMP_STEP_CYCLES - 1);
    // the trial bit is kept unless the swing is above the detector's threshold
    wire [3:0] amp_kept = amphi_pipe[1] ? amp_code & ~amp_trial : amp_code;
    // the oscillator runs and its divided clock must arrive
    wire       divided_expected = state == SEARCH || state == AMP || state == TRACK || state == LOCKED;
    wire       no_divided = div_quiet == 5'(NO_DIVIDED_CYCLES);

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state <= IDLE;
            timer <= '0;
            settling <= 1'b1;
            fine <= 1'b0;
            fine_upper <= 1'b0;
            deciding <= 1'b0;
            bit_index <= 2'd2;
            search_band <= START_BAND;
            window_error <= '0;
            lower_error <= '0;
            upper_error <= '0;
            search_after_precharge <= 1'b1;
            band_step_used <= 1'b0;
            phase_count <= '0;
            phase_offset <= '0;
            moved_low <= 1'b0;
            moved_high <= 1'b0;
            phok_failed <= 1'b0;
            phok_failed_before <= 1'b0;
            clean_windows <= '0;
            window_timer <= '0;
            div_quiet <= '0;
            last_d <= '0;
            locked_flag <= 1'b0;
            cal_fail_flag <= 1'b0;
            lol_flag <= 1'b0;
            no_divided_flag <= 1'b0;
            amp_code <= START_CODE;
            amp_trial <= START_CODE;
            amp_timer <= '0;
            amp_stepping <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
            locked_flag <= 1'b0;
            cal_fail_flag <= 1'b0;
            lol_flag <= 1'b0;
            no_divided_flag <= 1'b0;
        end else begin
            timer <= timer + 9'd1;
            window_error <= window_error + {7'd0, div_step} - 10'd1;
            phase_count <= phase_count + phase_step;
            phase_offset <= phase_offset + phase_step;
            window_timer <= window_timer + 7'd1;

            // divided clock missing
            if (!divided_expected || div_step != 3'd0) div_quiet <= '0;
            else if (!no_divided) div_quiet <= div_quiet + 5'd1;

            // amplitude search: each step's end resolves its bit and sets the next trial bit
            if (amp_stepping) begin
                amp_timer <= amp_timer + 4'd1;
                if (amp_step_end) begin
                    amp_timer <= '0;
                    amp_trial <= amp_trial >> 1;
                    amp_code <= amp_kept | (amp_trial >> 1);
                    if (amp_trial[0]) amp_stepping <= 1'b0;
                end
            end

            case (state)
                IDLE: begin
                    timer <= '0;
                    amp_code <= START_CODE;
                    amp_stepping <= 1'b0;
                    band_step_used <= 1'b0;
                    search_after_precharge <= 1'b1;
                    search_band <= START_BAND;
                    state <= BIAS;
                end

                BIAS:
                    if (timer == 9'(BIAS_CYCLES - 1)) begin
                        timer <= '0;
                        state <= VCO;
                    end

                // oscillator on, HOLD precharging both filter nodes, amplitude searched
                VCO:
                    if (timer == 9'(AMP_START_CYCLES - 1)) begin
                        amp_code <= START_CODE;
                        amp_trial <= START_CODE;
                        amp_timer <= '0;
                        amp_stepping <= 1'b1;
                    end else if (timer == 9'(PRECHARGE_CYCLES - 1)) begin
                        timer <= '0;
                        settling <= 1'b1;
                        if (search_after_precharge && !band_override) begin
                            fine <= 1'b0;
                            fine_upper <= 1'b0;
                            deciding <= 1'b0;
                            bit_index <= 2'd2;
                            search_band <= START_BAND;
                            band_step_used <= 1'b0;
                            state <= SEARCH;
                        end else begin
                            phase_count <= '0;
                            phase_offset <= '0;
                            moved_low <= 1'b0;
                            moved_high <= 1'b0;
                            clean_windows <= '0;
                            window_timer <= '0;
                            state <= TRACK;
                        end
                    end

                // binary search, then the two boundary bands
                SEARCH:
                    if (no_divided) begin
                        no_divided_flag <= 1'b1;
                        state <= FAIL;
                    end else if (gap) begin
                        timer <= '0;
                        search_after_precharge <= 1'b1;
                        amp_code <= START_CODE;
                        state <= VCO;
                    end else if (deciding) begin
                        // pick the boundary band nearer the target, then search the amplitude there
                        if (lower_error <= upper_error) search_band <= search_band - 3'd1;
                        amp_code <= START_CODE;
                        amp_trial <= START_CODE;
                        amp_timer <= '0;
                        amp_stepping <= 1'b1;
                        state <= AMP;
                    end else if (settling) begin
                        window_error <= '0;
                        if (timer == 9'(SETTLE_CYCLES - 1)) begin
                            timer <= '0;
                            settling <= 1'b0;
                        end
                    end else if (window_done) begin
                        timer <= '0;
                        settling <= 1'b1;
                        if (!fine) begin
                            if (bit_index != 2'd0) begin
                                bit_index <= bit_index - 2'd1;
                                search_band <= coarse_kept | next_trial_bit;
                            end else begin
                                fine <= 1'b1;
                                search_band <= coarse_kept == 3'd7 ? 3'd6 : coarse_kept;
                            end
                        end else if (!fine_upper) begin
                            lower_error <= error_size;
                            fine_upper <= 1'b1;
                            search_band <= search_band + 3'd1;
                        end else begin
                            upper_error <= error_size;
                            deciding <= 1'b1;
                        end
                    end

                // HOLD on and the pump off while the amplitude is searched in the chosen band
                AMP:
                    if (no_divided) begin
                        no_divided_flag <= 1'b1;
                        amp_stepping <= 1'b0;
                        state <= FAIL;
                    end else if (gap) begin
                        timer <= '0;
                        search_after_precharge <= 1'b1;
                        amp_code <= START_CODE;
                        amp_stepping <= 1'b0;
                        state <= VCO;
                    end else if (amp_step_end && amp_trial[0]) begin
                        phase_count <= '0;
                        phase_offset <= '0;
                        moved_low <= 1'b0;
                        moved_high <= 1'b0;
                        clean_windows <= '0;
                        window_timer <= '0;
                        state <= TRACK;
                    end

                TRACK:
                    if (no_divided) begin
                        no_divided_flag <= 1'b1;
                        state <= FAIL;
                    end else if (gap) begin
                        // the reference went missing: search again once it is back
                        timer <= '0;
                        search_after_precharge <= 1'b1;
                        amp_code <= START_CODE;
                        state <= VCO;
                    end else if (monitor_qualified) begin
                        // one band step toward the window's centre, then give up
                        timer <= '0;
                        search_after_precharge <= 1'b0;
                        if (band_step_used || band_override
                            || (lower_band && search_band == 3'd7)
                            || (!lower_band && search_band == 3'd0)) begin
                            cal_fail_flag <= 1'b1;
                            state <= FAIL;
                        end else begin
                            band_step_used <= 1'b1;
                            search_band <= lower_band ? search_band + 3'd1 : search_band - 3'd1;
                            amp_code <= START_CODE;
                            state <= VCO;
                        end
                    end else if (moved_by_two || !phok_held || !monitor_quiet) begin
                        // start the windows again from here
                        phase_offset <= '0;
                        moved_low <= 1'b0;
                        moved_high <= 1'b0;
                        clean_windows <= '0;
                        window_timer <= '0;
                    end else begin
                        moved_low <= moved_low || offset_low;
                        moved_high <= moved_high || offset_high;
                        if (window_end) begin
                            last_d <= phase_count;
                            clean_windows <= clean_windows + 2'd1;
                            if (clean_windows == 2'(LOCK_WINDOWS - 1)) begin
                                locked_flag <= 1'b1;
                                phok_failed <= 1'b0;
                                phok_failed_before <= 1'b0;
                                state <= LOCKED;
                            end
                        end
                    end

                // D kept within +-1, and PHOK failing in no two windows running
                LOCKED: begin
                    moved_low <= moved_low || offset_low;
                    moved_high <= moved_high || offset_high;
                    if (window_end) begin
                        last_d <= phase_count;
                        phok_failed <= 1'b0;
                        phok_failed_before <= phok_failed || !phok_held;
                    end else if (!phok_held) phok_failed <= 1'b1;
                    if (gap || moved_by_two || (!phok_held && phok_failed_before) || monitor_qualified) begin
                        timer <= '0;
                        locked_flag <= 1'b0;
                        lol_flag <= 1'b1;
                        phase_offset <= '0;
                        moved_low <= 1'b0;
                        moved_high <= 1'b0;
                        clean_windows <= '0;
                        window_timer <= '0;
                        // the reference went missing: search again once it is back
                        search_after_precharge <= auto_relock || gap;
                        if (auto_relock || gap) begin
                            amp_code <= START_CODE;
                            state <= VCO;
                        end else state <= TRACK;
                    end
                end

                FAIL: ;

                default: state <= IDLE;
            endcase
        end

    // outputs
    // Registered, so that no state decoding glitches reach the pump or the bank.
    logic       bias_on, vco_on, hold_on, pump_on;
    logic [2:0] band_out;
    logic [3:0] amp_out;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            bias_on <= 1'b0;
            vco_on <= 1'b0;
            hold_on <= 1'b0;
            pump_on <= 1'b0;
            band_out <= START_BAND;
            amp_out <= START_CODE;
        end else begin
            bias_on <= state != IDLE;
            vco_on <= state != IDLE && state != BIAS;
            hold_on <= state == BIAS || state == VCO || state == SEARCH || state == AMP || state == FAIL;
            pump_on <= state == TRACK || state == LOCKED;
            band_out <= band_drive;
            amp_out <= amp_code;
        end

    // A lost reference stops the reference domain, so the watchdog gates the outputs it owns.
    assign bias_en = bias_on;
    assign vco_en = vco_on;
    assign band = band_out;
    assign amp = amp_out;
    assign hold = hold_on || ref_lost;
    assign cp_en = pump_on && !ref_lost;
    assign locked = locked_flag && !ref_lost;
    assign lol = lol_flag || (locked_flag && ref_lost);
    assign cal_fail = cal_fail_flag;

    // register read
    always_comb
        case (addr)
            ADDRESS_CTRL: rdata = {cp_trim, band_value, band_override, auto_relock, enable};
            ADDRESS_STATUS: rdata = {1'b0, no_divided_flag, band_out, lol, cal_fail, locked};
            ADDRESS_LAST_D: rdata = last_d;
            ADDRESS_AMP: rdata = {4'b0000, amp_out};
            default: rdata = 8'h00;
        endcase

endmodule
