// Self-checking testbench of the sequencer against a cycle model written apart from
// the RTL. Random start, test, tone and reset stimulus from a fixed seed; every output
// is compared after each rising clock edge and any unknown output is counted.

`timescale 1ns / 1ps

module tb_sequencer;

  localparam real CLK_PERIOD = 31.25;
  localparam int WARMUP = 16;
  localparam int CAL = 256;
  localparam int HOLD = 4;

  logic clk = 1'b0;
  logic rst_n, start, test, ip, cf_low;
  logic en, preset, pump, track, test_en, done, no_tone;

  sequencer dut (
    .clk, .rst_n, .start, .test, .ip, .cf_low,
    .en, .preset, .pump, .track, .test_en, .done, .no_tone
  );

  always #(CLK_PERIOD / 2) clk = ~clk;

  // baseband tone on ip: 10 MHz square wave while tone_on, else the limiter's resting level
  logic tone_on = 1'b0;
  logic rest_level = 1'b0;
  initial ip = 1'b0;
  always begin
    #50;
    ip = tone_on ? ~ip : rest_level;
  end

  // reference model
  typedef enum {M_IDLE, M_WARMUP, M_CAL, M_HOLD, M_OFF} model_state_t;
  model_state_t m_state;
  int m_count, m_edges;
  bit [1:0] m_start_sync, m_test_sync, m_ip_sync, m_low_sync;
  bit m_precharge, m_from_off;
  bit m_start_last, m_ip_last;
  bit m_en, m_preset, m_pump, m_track, m_done, m_no_tone;

  task automatic model_reset();
    m_state = M_IDLE;
    m_count = 0;
    m_edges = 0;
    m_start_sync = 0;
    m_test_sync = 0;
    m_ip_sync = 0;
    m_low_sync = 0;
    m_precharge = 0;
    m_from_off = 0;
    m_start_last = 0;
    m_ip_last = 0;
    {m_en, m_preset, m_pump, m_track, m_done, m_no_tone} = '0;
  endtask

  // one clock of the model; inputs as sampled at the edge
  task automatic model_clock(input bit start_in, input bit test_in, input bit ip_in, input bit low_in);
    bit start_rise, ip_edge;
    model_state_t state_before;
    start_rise = m_start_sync[1] && !m_start_last;
    ip_edge = m_ip_sync[1] != m_ip_last;
    state_before = m_state;

    // outputs lag the state by one clock
    m_en = (state_before == M_WARMUP) || (state_before == M_CAL) || (state_before == M_HOLD);
    m_preset = (state_before == M_WARMUP) && m_precharge;
    m_pump = state_before == M_CAL;
    m_track = (state_before == M_CAL) || ((state_before == M_WARMUP) && m_precharge);

    case (state_before)
      M_IDLE, M_OFF:
        if (start_rise) begin
          m_state = M_WARMUP;
          m_count = 0;
          m_edges = 0;
          m_precharge = 0;
          m_from_off = state_before == M_OFF;
          m_done = 0;
          m_no_tone = 0;
        end
      M_WARMUP: begin
        if (m_count == 3) m_precharge = m_low_sync[1] || m_from_off;
        if (ip_edge) m_edges++;
        m_count++;
        if (m_count == WARMUP) begin
          m_count = 0;
          m_precharge = 0;
          if (m_edges >= 3) m_state = M_CAL;
          else begin
            m_state = M_IDLE;
            m_no_tone = 1;
          end
        end
      end
      M_CAL: begin
        m_count++;
        if (m_count == CAL) begin
          m_count = 0;
          m_state = M_HOLD;
        end
      end
      M_HOLD: begin
        m_count++;
        if (m_count == HOLD) begin
          m_count = 0;
          m_state = M_OFF;
          m_done = 1;
        end
      end
    endcase

    m_start_last = m_start_sync[1];
    m_ip_last = m_ip_sync[1];
    m_start_sync = {m_start_sync[0], start_in};
    m_test_sync = {m_test_sync[0], test_in};
    m_ip_sync = {m_ip_sync[0], ip_in};
    m_low_sync = {m_low_sync[0], low_in};
  endtask

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  int calibrations = 0;
  int no_tone_runs = 0;
  int precharges = 0;

  always @(posedge preset) precharges++;

  // the hold capacitors follow the loop in WARMUP only while C_F is precharged
  int warmup_tracks = 0;
  always @(posedge track) if (!pump) warmup_tracks++;
  always @(negedge clk) begin
    if (rst_n === 1'b1 && en === 1'b1 && pump === 1'b0 && track !== preset) begin
      failures++;
      if (failures <= 5) $display("track %b differs from preset %b outside CAL at %0t", track, preset, $time);
    end
  end

  task automatic compare(input string where);
    logic [6:0] got;
    bit [6:0] want;
    got = {en, preset, pump, track, test_en, done, no_tone};
    want = {m_en, m_preset, m_pump, m_track, m_test_sync[1], m_done, m_no_tone};
    checks++;
    if ($isunknown(got)) begin
      unknown_outputs++;
      if (unknown_outputs <= 5) $display("unknown output at %0t (%s): %b", $time, where, got);
    end else if (got !== want) begin
      failures++;
      if (failures <= 5) $display("mismatch at %0t (%s): got %b want %b", $time, where, got, want);
    end
  endtask

  // model follows every rising edge; the asynchronous reset clears it at once
  always @(posedge clk) begin
    if (rst_n === 1'b1) model_clock(start, test, ip, cf_low);
    #1 compare("clock");
  end

  always @(negedge rst_n) model_reset();

  task automatic wait_clocks(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic pulse_start();
    start = 1'b1;
    wait_clocks(3);
    start = 1'b0;
  endtask

  int seed = 20261221;
  int cycle_budget;

  initial begin
    // inputs unknown before reset: every output must still be known once reset is low
    start = 1'bx;
    test = 1'bx;
    cf_low = 1'bx;
    rst_n = 1'b1;
    #5 rst_n = 1'b0;
    #1 compare("reset asserted");
    start = 1'b0;
    test = 1'b0;
    cf_low = 1'b1;
    wait_clocks(3);
    compare("in reset");
    rst_n = 1'b1;
    wait_clocks(2);

    // calibration with a tone, then one without, then random sequences
    tone_on = 1'b1;
    pulse_start();
    wait_clocks(WARMUP + CAL + HOLD + 10);
    if (!done) begin
      failures++;
      $display("no DONE after a full calibration");
    end
    calibrations++;
    if (warmup_tracks != 1) begin
      failures++;
      $display("first calibration: track closed %0d times in WARMUP, expected once", warmup_tracks);
    end

    // a recalibration from OFF starts from the defined point even with C_F in the window
    cf_low = 1'b0;
    pulse_start();
    wait_clocks(WARMUP + CAL + HOLD + 10);
    if (!done) begin
      failures++;
      $display("no DONE after a recalibration");
    end
    calibrations++;
    if (warmup_tracks != 2) begin
      failures++;
      $display("recalibration from OFF: track closed %0d times in WARMUP, expected twice", warmup_tracks);
    end

    tone_on = 1'b0;
    pulse_start();
    wait_clocks(WARMUP + 10);
    if (!no_tone) begin
      failures++;
      $display("no NO_TONE after a calibration without tone");
    end
    no_tone_runs++;

    // without a tone a limiter powering up on its offset makes one edge, which is no tone
    rest_level = 1'b1;
    pulse_start();
    wait_clocks(WARMUP + 10);
    if (!no_tone) begin
      failures++;
      $display("no NO_TONE after a single edge in WARMUP");
    end
    no_tone_runs++;
    rest_level = 1'b0;

    // a tone that arrives late in WARMUP, within a few edges of the threshold
    for (int late = 6; late <= 12; late += 2) begin
      pulse_start();
      wait_clocks(2 + late);
      tone_on = 1'b1;
      wait_clocks(WARMUP + CAL + HOLD + 10);
      $display("late tone %0d: done %0d no_tone %0d", late, done, no_tone);
      if (done) calibrations++;
      if (no_tone) no_tone_runs++;
      tone_on = 1'b0;
      wait_clocks(4);
    end

    // from IDLE with C_F in the window the held trim stays until CAL
    tone_on = 1'b1;
    warmup_tracks = 0;
    pulse_start();
    wait_clocks(WARMUP + CAL + HOLD + 10);
    if (!done) begin
      failures++;
      $display("no DONE after a start from IDLE");
    end
    calibrations++;
    if (warmup_tracks != 0) begin
      failures++;
      $display("start from IDLE with C_F in the window: track closed in WARMUP without a precharge");
    end

    for (int run = 0; run < 12; run++) begin
      // test changes only while idle
      test = $urandom(seed) % 2;
      tone_on = ($urandom(seed) % 4) != 0;
      cf_low = $urandom(seed) % 2;
      wait_clocks(4);
      pulse_start();
      cycle_budget = $urandom(seed) % (WARMUP + CAL + HOLD + 20);
      // a stray start in the middle must be ignored
      if (run % 3 == 1) begin
        wait_clocks(cycle_budget / 2);
        pulse_start();
        wait_clocks(cycle_budget / 2);
      end else begin
        wait_clocks(cycle_budget);
      end
      // an asynchronous reset in mid-sequence now and then
      if (run % 4 == 2) begin
        #7 rst_n = 1'b0;
        #20 rst_n = 1'b1;
      end
      wait_clocks(WARMUP + CAL + HOLD + 10);
      if (done) calibrations++;
      if (no_tone) no_tone_runs++;
    end

    $display("checks = %0d", checks);
    $display("calibrations = %0d", calibrations);
    $display("no_tone_runs = %0d", no_tone_runs);
    $display("precharges = %0d", precharges);
    $display("warmup_tracks = %0d", warmup_tracks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
