// Self-checking bench of readout_seq with sixteen pixel models and the reset counter outside the IP
`timescale 1ns / 1ps

module seq_bench;

  localparam int  ROWS  = 16;
  localparam real CLOCK = 500.0;
  localparam real SLOT  = 4000.0;

  // Slot timing, from the select edge
  localparam real HOLD_AT   = 2500.0;
  localparam real SELECT_ON = 3000.0;
  localparam real VALID_AT  = 3500.0;
  localparam real WINDOW_TO = HOLD_AT + 250.0;

  // Delays of the column around the sequencer
  // The pixel's RST inverter and wire bring a trip to PIXRST late, and the hold switch opens after
  // the digital hold edge because of the level shifter, so a trip just before the hold edge
  // reaches the sample before it reaches the sequencer.
  localparam real RST_DELAY    = 20.0;
  localparam real SWITCH_DELAY = 10.0;

  // Phase sweep of the trips against the hold edge
  localparam real PHASE_FIRST = -4000.0;
  localparam real PHASE_LAST  = 600.0;
  localparam real PHASE_STEP  = 10.0;
  localparam int  PHASE_BINS  = 461;

  // Kept reads must give the charge within this many electrons
  localparam real TOLERANCE_E = 15000.0;

  localparam real ELECTRON   = 1.602176634e-19;
  localparam real ARM_MARGIN = 0.020;
  localparam real RAMP_PROBE = 0.100;

  typedef enum int {WARMING, RAMPING, ARMED, FIRING} pixel_state_t;
  typedef enum int {SWEEP, SPREAD} role_t;

  typedef struct {
    int    frame;
    role_t role;
    real   phase;
    real   fraction;
    real   target;
    bit    active;
  } plan_t;

  typedef struct {
    int  frame;
    int  row;
    bit  repeat_read;
    real select_rise;
    real hold_fall;
    real select_fall;
    bit  valid_seen;
    int  count;
    real sample;
    real charge;
  } slot_t;

  typedef struct {
    int    pixel;
    int    frame;
    role_t role;
    real   aim;
    real   trip;
    real   phase;
  } fire_t;

  logic            clock = 1'b0;
  logic            reset_n = 1'b0;
  logic            start = 1'b0;
  logic [ROWS-1:0] pixel_reset = '0;
  logic [ROWS-1:0] select;
  logic            hold;
  logic [3:0]      row;
  logic            valid;
  logic            done;

  real  photocurrent [ROWS];
  real  pd_start     [ROWS];
  logic trip         [ROWS];
  real  pd           [ROWS];
  real  source       [ROWS];

  int failures = 0;
  int checks   = 0;

  int  frames_started = 0;
  int  frames_planned = 0;
  int  frames_to_run;
  bit  in_frame = 1'b0;

  // Sequencer and pixels
  readout_seq sequencer (
      .CLK(clock), .RST_N(reset_n), .START(start), .PIXRST(pixel_reset),
      .SEL(select), .SH(hold), .ROW(row), .VALID(valid), .DONE(done)
  );

  for (genvar i = 0; i < ROWS; i++) begin : column
    pixel_model #(.SEED(i + 1)) pixel (
        .photocurrent(photocurrent[i]), .pd_start(pd_start[i]), .select(select[i]),
        .rst(trip[i]), .pd(pd[i]), .source(source[i])
    );

    // Each edge is delayed on its own, so that a pulse shorter than RST_DELAY still arrives
    // (an intra-assignment delay would let the falling edge cancel it).
    always @(posedge trip[i]) fork #(RST_DELAY) pixel_reset[i] = 1'b1; join_none
    always @(negedge trip[i]) fork #(RST_DELAY) pixel_reset[i] = 1'b0; join_none
  end

  always #(CLOCK / 2) clock = ~clock;

  function automatic void fail(string what);
    failures++;
    if (failures <= 40) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endfunction

  function automatic void check(bit good, string what);
    checks++;
    if (!good) fail(what);
  endfunction

  // Photocurrent and its integral
  real light      [ROWS];
  real charge_base[ROWS];
  real charge_time[ROWS];

  function automatic real charge_at(int i, real t);
    return charge_base[i] + photocurrent[i] * (t - charge_time[i]) * 1.0e-9 / ELECTRON;
  endfunction

  function automatic void set_current(int i, real amps);
    charge_base[i]  = charge_at(i, $realtime);
    charge_time[i]  = $realtime;
    photocurrent[i] = amps;
  endfunction

  // Trips, releases and the counter
  real trip_times    [ROWS][$];
  real release_charge[ROWS][$];
  real pulse_rise    [ROWS][$];
  real pulse_fall    [ROWS][$];
  int  counted       [ROWS];

  for (genvar i = 0; i < ROWS; i++) begin : counter
    always @(posedge pixel_reset[i]) begin
      counted[i]++;
      pulse_rise[i].push_back($realtime);
    end
    always @(negedge pixel_reset[i]) pulse_fall[i].push_back($realtime);
  end

  // Pixel control
  // A pixel is stopped just above its trip by turning its light off, and let go so that it trips
  // at the wanted instant. Leakage over the wait is a few electrons. The light of each pixel is
  // set in the warm-up so that its ramp takes between 12 and 26 us.
  pixel_state_t state       [ROWS];
  int           warm_trips  [ROWS];
  real          trip_level  [ROWS];
  real          slope       [ROWS];
  real          width       [ROWS];
  real          ramp_time   [ROWS];
  real          release_time[ROWS];
  real          probe_time  [ROWS];
  real          probe_pd    [ROWS];
  real          last_pd     [ROWS];
  plan_t        plans       [ROWS][$];
  int           fired_late = 0;
  int           unplanned  = 0;
  fire_t        fires[$];

  task automatic poll_pixels();
    forever begin
      #5;
      for (int i = 0; i < ROWS; i++) begin
        real now;
        now = $realtime;

        case (state[i])
          RAMPING: begin
            if (!trip[i] && now - release_time[i] > 200.0 && probe_time[i] < 0.0
                && pd[i] <= trip_level[i] + RAMP_PROBE) begin
              probe_time[i] = now;
              probe_pd[i]   = pd[i];
            end
            if (probe_time[i] >= 0.0 && now - probe_time[i] > 100.0
                && pd[i] <= trip_level[i] + ARM_MARGIN) begin
              slope[i] = (probe_pd[i] - pd[i]) / (now - probe_time[i]);
              set_current(i, 0.0);
              state[i] = ARMED;
            end
          end
          ARMED: begin
            if (plans[i].size() > 0 && plans[i][0].active
                && now + (pd[i] - trip_level[i]) / slope[i] >= plans[i][0].target) begin
              if (now > plans[i][0].target + 5.0) fired_late++;
              set_current(i, light[i]);
              state[i] = FIRING;
            end
          end
          default: ;
        endcase
        if (!trip[i]) last_pd[i] = pd[i];
      end
    end
  endtask

  for (genvar i = 0; i < ROWS; i++) begin : control
    always @(posedge trip[i]) begin
      trip_times[i].push_back($realtime);
      probe_time[i] = -1.0;

      case (state[i])
        WARMING: begin
          warm_trips[i]++;
          trip_level[i] = last_pd[i];
          if (warm_trips[i] == 2) begin
            light[i] = photocurrent[i] * ($realtime - release_time[i]) / (12000.0 + 1000.0 * i);
            set_current(i, light[i]);
          end
          if (warm_trips[i] == 3) begin
            ramp_time[i] = $realtime - release_time[i];
            state[i]     = RAMPING;
          end
        end
        FIRING: begin
          if (plans[i].size() > 0) begin
            fires.push_back('{pixel: i, frame: plans[i][0].frame, role: plans[i][0].role,
                              aim: plans[i][0].phase, trip: $realtime, phase: 0.0});
            void'(plans[i].pop_front());
          end
          state[i] = RAMPING;
        end
        default: begin
          if (frames_started > 0) unplanned++;
          state[i] = RAMPING;
        end
      endcase
    end

    always @(negedge trip[i]) begin
      release_time[i] = $realtime;
      width[i]        = $realtime - trip_times[i][trip_times[i].size() - 1];
      release_charge[i].push_back(charge_at(i, $realtime));
    end
  end

  // Frame plans
  int  passes;
  int  sweep_next     = 0;
  int  sweep_total;
  real frame_start_planned[$];
  bit  row_repeat_planned [$][ROWS];

  function automatic real sweep_phase(int k);
    return PHASE_FIRST + (k % PHASE_BINS) * PHASE_STEP + (k / PHASE_BINS) * PHASE_STEP / passes;
  endfunction

  // A trip repeats its row when its pulse reaches PIXRST inside the window
  function automatic bit expect_repeat(int i, real phase);
    return phase + RST_DELAY + width[i] > -HOLD_AT && phase + RST_DELAY < WINDOW_TO - HOLD_AT;
  endfunction

  // Hold edges of a frame from its first slot, with the repeats that its plans lead to
  function automatic real planned_hold(int frame, int r, real first_select, int first_row,
                                       bit first_is_repeat);
    real t;
    t = first_select;
    for (int q = first_row; q < r; q++) begin
      if (!(q == first_row && first_is_repeat) && row_repeat_planned[frame][q]) t += SLOT;
      t += SLOT;
    end
    if (r == first_row && first_is_repeat) return first_select + HOLD_AT;
    return t + HOLD_AT;
  endfunction

  function automatic void place_targets(int frame, real first_select, int first_row,
                                        bit first_is_repeat);
    for (int i = 0; i < ROWS; i++)
      for (int k = 0; k < plans[i].size(); k++)
        if (plans[i][k].frame == frame && i >= first_row && !(state[i] == FIRING && k == 0)) begin
          real hold_edge;
          hold_edge = planned_hold(frame, i, first_select, first_row, first_is_repeat);
          if (plans[i][k].role == SWEEP)
            plans[i][k].target = hold_edge + plans[i][k].phase;
          else
            plans[i][k].target = hold_edge + SWITCH_DELAY - width[i]
                               - plans[i][k].fraction * ramp_time[i];
          plans[i][k].active = 1'b1;
        end
  endfunction

  function automatic void plan_frame(real first_select);
    int frame;
    bit repeat_row[ROWS];
    frame = frames_planned++;
    for (int i = 0; i < ROWS; i++) begin
      plan_t plan;
      real   lowest;
      plan.frame  = frame;
      plan.active = 1'b0;
      plan.phase  = 0.0;
      lowest = 3500.0 / ramp_time[i];
      plan.fraction = lowest + (0.95 - lowest) * ((frame * ROWS + i) * 0.6180339887
                               - $floor((frame * ROWS + i) * 0.6180339887));
      if ((i + frame) % 2 == 0 && sweep_next < sweep_total) begin
        plan.role  = SWEEP;
        plan.phase = sweep_phase(sweep_next++);
      end else begin
        plan.role = SPREAD;
      end
      repeat_row[i] = plan.role == SWEEP && expect_repeat(i, plan.phase);
      plans[i].push_back(plan);
    end
    frame_start_planned.push_back(first_select);
    row_repeat_planned.push_back(repeat_row);
    place_targets(frame, first_select, 0, 1'b0);
  endfunction

  // Sequencer monitor
  slot_t slots[$];
  real   frame_first[$];
  int    frame_repeats[$];
  int    current_frame = -1;
  real   last_select_fall = -1.0e9;
  logic [ROWS-1:0] select_before = '0;

  // Levels one step after each clock edge
  logic [ROWS-1:0] select_sampled = '0;
  logic            hold_sampled   = 1'b0;

  always @(posedge clock) begin
    #1;
    if (select != '0) check(select == ROWS'(1) << row, $sformatf("ROW %0d with SEL %b", row, select));
    check(!hold || select != '0, "SH high with no row selected");
    if (hold && !hold_sampled)
      check(select != '0 && select_sampled == '0, "SH rose away from a select edge");
    if (in_frame) check(!done, "DONE high inside a frame");
    check(!valid || select == '0, "VALID high while a row is selected");
    select_sampled = select;
    hold_sampled   = hold;
  end

  // Select edges
  always @(select) begin
    checks++;
    if (!$onehot0(select)) fail($sformatf("more than one row selected: %b", select));

    if (select == '0 && select_before != '0) begin
      last_select_fall = $realtime;
      if (slots.size() > 0) begin
        slots[$].select_fall = $realtime;
        check($realtime - slots[$].select_rise == SELECT_ON,
              $sformatf("row %0d selected for %0.1f ns", slots[$].row, $realtime - slots[$].select_rise));
      end
    end

    if (select != '0 && select != select_before) begin
      slot_t slot;
      int    selected;
      selected = $clog2(select);
      check(select_before == '0, $sformatf("row %0d selected before the last was released", selected));

      if (!in_frame) begin
        in_frame = 1'b1;
        current_frame++;
        frames_started++;
        frame_first.push_back($realtime);
        frame_repeats.push_back(0);
        check(selected == 0, $sformatf("frame %0d begins with row %0d", current_frame, selected));
        check($realtime - last_select_fall >= SLOT - SELECT_ON,
              "no break between the last row of a frame and the first of the next");
        if (current_frame < frames_planned && current_frame + 1 < frames_to_run)
          plan_frame($realtime + SLOT * (ROWS + 1 + planned_repeats(current_frame)) + 2 * CLOCK);
      end else begin
        slot_t previous;
        previous = slots[$];
        check($realtime - previous.select_rise == SLOT,
              $sformatf("slot of row %0d began %0.1f ns after the last", selected,
                        $realtime - previous.select_rise));
        check($realtime - last_select_fall >= SLOT - SELECT_ON, "rows not break-before-make");
        if (previous.valid_seen)
          check(selected == previous.row + 1,
                $sformatf("row %0d follows kept row %0d", selected, previous.row));
        else
          check(selected == previous.row,
                $sformatf("row %0d follows rejected row %0d", selected, previous.row));
      end

      slot.frame       = current_frame;
      slot.row         = selected;
      slot.repeat_read = slots.size() > 0 && slots[$].frame == current_frame && !slots[$].valid_seen;
      slot.select_rise = $realtime;
      slot.hold_fall   = -1.0;
      slot.select_fall = -1.0;
      slot.valid_seen  = 1'b0;
      slot.count       = -1;
      slot.sample      = 0.0;
      slot.charge      = 0.0;
      slots.push_back(slot);
      if (slot.repeat_read) frame_repeats[current_frame]++;
      if (current_frame < frames_planned)
        place_targets(current_frame, $realtime, selected, slot.repeat_read);
    end
    select_before = select;
  end

  // Hold edge, the counter's latch and the sample
  always @(negedge hold) begin
    int  r;
    real edge_time;
    edge_time = $realtime;
    if (slots.size() > 0 && select != '0) begin
      r = slots[$].row;
      slots[$].hold_fall = edge_time;
      slots[$].count     = counted[r];
      check(edge_time - slots[$].select_rise == HOLD_AT,
            $sformatf("SH fell %0.1f ns after the select edge", edge_time - slots[$].select_rise));
      #(SWITCH_DELAY);
      slots[$].sample = source[r];
      slots[$].charge = charge_at(r, $realtime);
    end else begin
      fail("SH fell with no row selected");
    end
  end

  // VALID falls as the next slot starts, so its fall is timed from its rise
  real valid_rise = -1.0;

  always @(posedge valid) begin
    valid_rise = $realtime;
    if (slots.size() > 0) begin
      slots[$].valid_seen = 1'b1;
      check($realtime - slots[$].select_rise == VALID_AT,
            $sformatf("VALID rose %0.1f ns into the slot", $realtime - slots[$].select_rise));
    end else fail("VALID before any read");
  end

  always @(negedge valid)
    check($realtime - valid_rise == SLOT - VALID_AT,
          $sformatf("VALID high for %0.1f ns", $realtime - valid_rise));

  // End of a frame
  real frame_done[$];
  always @(posedge done) begin
    if (in_frame) begin
      real expected;
      expected = frame_first[current_frame] + ROWS * SLOT + frame_repeats[current_frame] * SLOT;
      check($realtime == expected,
            $sformatf("frame %0d with %0d repeats took %0.1f ns", current_frame,
                      frame_repeats[current_frame], $realtime - frame_first[current_frame]));
      check(slots[$].row == ROWS - 1 && slots[$].valid_seen, "DONE before row 15 was kept");
      in_frame = 1'b0;
      frame_done.push_back($realtime);
    end else fail("DONE outside a frame");
  end

  function automatic int planned_repeats(int frame);
    int n;
    n = 0;
    for (int i = 0; i < ROWS; i++) n += row_repeat_planned[frame][i];
    return n;
  endfunction

  // START for each planned frame
  task automatic drive_start();
    for (int f = 0; f < frames_to_run; f++) begin
      real lead;
      while (frame_start_planned.size() <= f) #(CLOCK);
      lead = frame_start_planned[f] - $realtime;
      if (lead > CLOCK) #(lead - CLOCK / 2);
      start = 1'b1;
      while (frames_started <= f) #(CLOCK / 2);
      @(negedge clock);
      start = 1'b0;
      while (in_frame) #(CLOCK);
    end
  endtask

  // Guard outcome from the pulses that reached PIXRST
  function automatic int guard_expected(slot_t slot);
    real close;
    bit  ambiguous;
    close = slot.select_rise + WINDOW_TO;
    ambiguous = 1'b0;
    for (int k = 0; k < pulse_rise[slot.row].size(); k++) begin
      real rise, fall;
      rise = pulse_rise[slot.row][k];
      fall = k < pulse_fall[slot.row].size() ? pulse_fall[slot.row][k] : 1.0e18;
      if (rise < close - 1.0 && fall > slot.select_rise + 1.0) return 1;
      if (rise < close + 1.0 && fall > slot.select_rise - 1.0) ambiguous = 1'b1;
    end
    return ambiguous ? 2 : 0;
  endfunction

  // Ramp law from clean reads
  localparam int LAW_BINS = 32;
  real law_sample[LAW_BINS];
  real law_charge[LAW_BINS];
  int  law_count [LAW_BINS];
  real law_low, law_high;

  function automatic bit is_clean(slot_t slot);
    real at;
    at = slot.hold_fall + SWITCH_DELAY;
    foreach (trip_times[slot.row][k])
      if (trip_times[slot.row][k] > at - 4500.0 && trip_times[slot.row][k] < at + 1000.0) return 0;
    return 1;
  endfunction

  function automatic real ramp_charge(slot_t slot, output bit known);
    known = slot.count >= 1 && slot.count <= release_charge[slot.row].size();
    if (!known) return 0.0;
    return slot.charge - release_charge[slot.row][slot.count - 1];
  endfunction

  function automatic real law_at(real sample);
    int  previous;
    real x0, y0, x1, y1;
    int  below, above;
    below = -1;
    above = -1;
    for (int b = 0; b < LAW_BINS; b++) begin
      if (law_count[b] == 0) continue;
      if (law_sample[b] <= sample) below = b;
      if (law_sample[b] > sample && above < 0) above = b;
    end
    if (below < 0) begin
      below = above;
      for (int b = above + 1; b < LAW_BINS; b++) if (law_count[b] > 0) begin above = b; break; end
    end else if (above < 0) begin
      above = below;
      for (int b = below - 1; b >= 0; b--) if (law_count[b] > 0) begin below = b; break; end
    end
    x0 = law_sample[below];
    y0 = law_charge[below];
    x1 = law_sample[above];
    y1 = law_charge[above];
    if (x1 == x0) return y0;
    return y0 + (y1 - y0) * (sample - x0) / (x1 - x0);
  endfunction

  // Time from the last trip before a read, or to the first one after it
  function automatic real trip_distance(slot_t slot, bit after);
    real at, best;
    at = slot.hold_fall + SWITCH_DELAY;
    best = 1.0e9;
    foreach (trip_times[slot.row][k]) begin
      real distance;
      distance = after ? trip_times[slot.row][k] - at : at - trip_times[slot.row][k];
      if (distance >= 0.0 && distance < best) best = distance;
    end
    return best;
  endfunction

  int    reads_file = 0;
  string reads_name;

  // Judging at the end
  int reads = 0, kept = 0, repeats = 0, judged = 0, clean_reads = 0, swept = 0, ambiguous = 0;
  real worst_clean = 0.0, worst_kept = 0.0, worst_aim = 0.0, widest_gap = 0.0;

  task automatic judge();
    bit  known;
    real phases[$];
    int  law_points;

    // Guard and repeats
    foreach (slots[s]) begin
      int expected;
      if (slots[s].hold_fall < 0.0 || slots[s].select_fall < 0.0) continue;
      reads++;
      expected = guard_expected(slots[s]);
      if (slots[s].valid_seen) kept++;
      else repeats++;
      if (expected == 2) ambiguous++;
      else check(slots[s].valid_seen == (expected == 0),
                 $sformatf("row %0d at %0.1f ns: reset %s the window, VALID %0d",
                           slots[s].row, slots[s].select_rise,
                           expected == 1 ? "inside" : "outside", slots[s].valid_seen));
    end

    // Ramp law
    foreach (law_count[b]) begin
      law_count[b]  = 0;
      law_sample[b] = 0.0;
      law_charge[b] = 0.0;
    end
    law_low  = 1.0e9;
    law_high = -1.0e9;
    foreach (slots[s])
      if (slots[s].valid_seen && is_clean(slots[s])) begin
        void'(ramp_charge(slots[s], known));
        if (!known) continue;
        if (slots[s].sample < law_low) law_low = slots[s].sample;
        if (slots[s].sample > law_high) law_high = slots[s].sample;
      end
    law_points = 0;
    foreach (slots[s])
      if (slots[s].valid_seen && is_clean(slots[s])) begin
        real charge;
        int  b;
        charge = ramp_charge(slots[s], known);
        if (!known) continue;
        b = int'($floor((slots[s].sample - law_low) / (law_high - law_low + 1.0e-9) * LAW_BINS));
        law_sample[b] += slots[s].sample;
        law_charge[b] += charge;
        law_count[b]++;
        law_points++;
      end
    foreach (law_count[b])
      if (law_count[b] > 0) begin
        law_sample[b] /= law_count[b];
        law_charge[b] /= law_count[b];
      end
    check(law_points >= 50, $sformatf("only %0d clean reads for the ramp law", law_points));
    clean_reads = law_points;

    // Kept reads against the charge
    if ($value$plusargs("reads_file=%s", reads_name)) begin
      reads_file = $fopen(reads_name, "w");
      $fdisplay(reads_file, "row hold_ns count sample_v charge_e law_e since_trip_ns to_trip_ns valid");
    end
    if (law_points >= 2)
      foreach (slots[s]) begin
        real charge, error;
        if (!slots[s].valid_seen || slots[s].hold_fall < 0.0) continue;
        charge = ramp_charge(slots[s], known);
        if (!known) begin
          fail($sformatf("kept read of row %0d at %0.1f ns has no counted reset", slots[s].row,
                         slots[s].hold_fall));
          continue;
        end
        error = law_at(slots[s].sample) - charge;
        if (reads_file != 0)
          $fdisplay(reads_file, "%0d %0.1f %0d %0.5f %0.0f %0.0f %0.1f %0.1f %0d", slots[s].row,
                    slots[s].hold_fall, slots[s].count, slots[s].sample, charge,
                    law_at(slots[s].sample), trip_distance(slots[s], 0), trip_distance(slots[s], 1),
                    slots[s].valid_seen);
        if (error < 0.0) error = -error;
        judged++;
        if (is_clean(slots[s]) && error > worst_clean) worst_clean = error;
        if (error > worst_kept) worst_kept = error;
        check(error <= TOLERANCE_E,
              $sformatf("kept read of row %0d held at %0.1f ns: count %0d and %0.4f V give %0.0f e- against %0.0f e-",
                        slots[s].row, slots[s].hold_fall, slots[s].count, slots[s].sample,
                        law_at(slots[s].sample), charge));
      end

    // Sweep coverage
    foreach (fires[k]) begin
      int row_slot;
      row_slot = -1;
      if (fires[k].role != SWEEP) continue;
      foreach (slots[s])
        if (slots[s].frame == fires[k].frame && slots[s].row == fires[k].pixel && !slots[s].repeat_read)
          row_slot = s;
      if (row_slot < 0 || slots[row_slot].hold_fall < 0.0) continue;
      fires[k].phase = fires[k].trip - slots[row_slot].hold_fall;
      if (fires[k].aim - fires[k].phase > worst_aim) worst_aim = fires[k].aim - fires[k].phase;
      if (fires[k].phase - fires[k].aim > worst_aim) worst_aim = fires[k].phase - fires[k].aim;
      if (fires[k].phase >= PHASE_FIRST && fires[k].phase <= PHASE_LAST) begin
        phases.push_back(fires[k].phase);
        swept++;
      end
    end

    // Two sweep steps at most between neighbouring trips
    phases.sort();
    phases.push_front(PHASE_FIRST);
    phases.push_back(PHASE_LAST);
    for (int k = 1; k < phases.size(); k++) begin
      if (phases[k] - phases[k - 1] > widest_gap) widest_gap = phases[k] - phases[k - 1];
      check(phases[k] - phases[k - 1] <= 2.0 * PHASE_STEP,
            $sformatf("no trip swept from %0.1f to %0.1f ns of the hold edge", phases[k - 1], phases[k]));
    end
  endtask

  // Run
  initial begin
    passes = 3;
    void'($value$plusargs("passes=%d", passes));
    sweep_total   = PHASE_BINS * passes;
    frames_to_run = (sweep_total + ROWS / 2 - 1) / (ROWS / 2) + 1;

    for (int i = 0; i < ROWS; i++) begin
      light[i]        = 4.0e-9;
      pd_start[i]     = 0.6 + 0.02 * i;
      charge_base[i]  = 0.0;
      charge_time[i]  = 0.0;
      photocurrent[i] = light[i];
      state[i]        = WARMING;
      probe_time[i]   = -1.0;
      slope[i]        = 1.0e-9;
      counted[i]      = 0;
    end

    #(2 * CLOCK) reset_n = 1'b1;
    fork
      poll_pixels();
      drive_start();
    join_none

    // Warm-up until every pixel is armed
    while (!pixels_armed()) #(CLOCK);
    for (int i = 0; i < ROWS; i++)
      if (ramp_time[i] < 10000.0 || ramp_time[i] > 30000.0)
        fail($sformatf("pixel %0d ramps in %0.0f ns, outside what the plan can place", i, ramp_time[i]));
    plan_frame(CLOCK * ($floor($realtime / CLOCK) + 80) + CLOCK / 2);

    // Frames, with a watchdog
    for (int f = 0; f < frames_to_run; f++) begin
      real limit;
      limit = $realtime + 400000.0;
      while (frame_done.size() <= f && $realtime < limit) #(CLOCK);
      if (frame_done.size() <= f) begin
        fail($sformatf("frame %0d did not end", f));
        break;
      end
    end
    #(SLOT);

    judge();
    if (checks == 0) $fatal(1, "the bench made no checks");
    check(reads > 0, "no read was completed");

    $display("frames = %0d", frame_done.size());
    $display("reads = %0d", reads);
    $display("kept_reads = %0d", kept);
    $display("repeats = %0d", repeats);
    $display("clean_reads = %0d", clean_reads);
    $display("phases_swept = %0d", swept);
    $display("window_edge_reads = %0d", ambiguous);
    $display("widest_phase_gap_ns = %0.1f", widest_gap);
    $display("worst_aim_error_ns = %0.1f", worst_aim);
    $display("late_trips = %0d", fired_late);
    $display("unplanned_trips = %0d", unplanned);
    $display("worst_clean_error_e = %0.0f", worst_clean);
    $display("worst_kept_error_e = %0.0f", worst_kept);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  function automatic bit pixels_armed();
    for (int i = 0; i < ROWS; i++) if (state[i] != ARMED) return 0;
    return 1;
  endfunction

endmodule
