`timescale 1ns/10ps
`define CHECK(condition, message) begin checks = checks + 1; if (!(condition)) begin failures = failures + 1; $display message; end end

module sar8_logic_tb;
  `include "scheme.vh"

  localparam real VDD = 1.2;
  localparam real HIGH = 50;
  localparam real LOW = 150;
  localparam real DECISION = 2;
  localparam real RESET = 1;
  localparam integer DECISIONS = 8;
  localparam real LSB = VDD * GAIN / UNITS;
  localparam real COMMON_MODE = INPUT_COMMON_MODE * VDD;
  localparam real LIMIT = 200000;

  reg clk = 0, pd = 1, outp = 0, outn = 0;
  wire ck, done;
  wire [7:0] code;
  wire [0:2*GROUPS-1] control;

  sar8_logic dut (.clk(clk), .pd(pd), .outp(outp), .outn(outn), .ck(ck), `CONTROLS,
                  .d7(code[7]), .d6(code[6]), .d5(code[5]), .d4(code[4]), .d3(code[3]), .d2(code[2]),
                  .d1(code[1]), .d0(code[0]), .done(done));

  integer checks = 0, failures = 0;
  string stage;

  // scheme

  function automatic integer group_bit(input integer group);
    group_bit = GROUP_BIT[8*group +: 8];
  endfunction

  function automatic integer group_units(input integer group);
    group_units = GROUP_UNITS[8*group +: 8];
  endfunction

  function automatic group_at_vdd(input integer group);
    group_at_vdd = GROUP_AT_VDD[group];
  endfunction

  // dac and top plates, p side first
  real vinp = 0, vinn = 0, sample_p = 0, sample_n = 0, vtop_p = 0, vtop_n = 0;

  function automatic real top_plate(input integer side, input real sampled);
    integer group, moved;
    begin
      moved = 0;
      for (group = 0; group < GROUPS; group = group + 1)
        moved = moved + group_units(group) * ((control[side*GROUPS + group] ? 0 : 1) - group_at_vdd(group));
      top_plate = sampled + moved * VDD * GAIN / UNITS;
    end
  endfunction

  always @(negedge clk) begin
    sample_p = vinp;
    sample_n = vinn;
  end

  always @(control or sample_p or sample_n) begin
    vtop_p = top_plate(0, sample_p);
    vtop_n = top_plate(1, sample_n);
  end

  // comparator
  integer decision = 0, both_at = 0;

  always @(posedge clk) decision = 0;

  always @(posedge ck) begin
    decision = decision + 1;
    #DECISION;
    if (ck) begin
      if (decision == both_at) begin
        outp = 1;
        outn = 1;
      end else if (vtop_p > vtop_n)
        outp = 1;
      else
        outn = 1;
    end
  end

  always @(negedge ck) begin
    #RESET;
    if (!ck) begin
      outp = 0;
      outn = 0;
    end
  end

  // events
  integer ck_rises = 0, done_rises = 0, decided = 0;

  always @(posedge ck) ck_rises = ck_rises + 1;
  always @(posedge done) done_rises = done_rises + 1;
  always @(posedge outp or posedge outn) decided = decided + 1;

  // expected state after the first decisions of a code
  function automatic [0:2*GROUPS-1] expected_controls(input integer value, input integer made);
    integer side, group, bit_number;
    reg higher, switched;
    begin
      for (side = 0; side < 2; side = side + 1)
        for (group = 0; group < GROUPS; group = group + 1) begin
          bit_number = group_bit(group);
          higher = side == 0 ? value[DECISIONS - bit_number] : !value[DECISIONS - bit_number];
          switched = bit_number <= made && (group_at_vdd(group) ? higher : !higher);
          expected_controls[side*GROUPS + group] = !group_at_vdd(group) ^ switched;
        end
    end
  endfunction

  function automatic [7:0] expected_code(input integer value, input integer made);
    expected_code = value & (8'hff << (DECISIONS - made));
  endfunction

  task check_state(input integer value, input integer made);
    integer index;
    reg [0:2*GROUPS-1] expected;
    begin
      expected = expected_controls(value, made);
      for (index = 0; index < 2*GROUPS; index = index + 1)
        `CHECK(control[index] === expected[index], ("fail: %s: %s is %b, the scheme gives %b", stage,
               control_name(index), control[index], expected[index]))
      `CHECK(code === expected_code(value, made), ("fail: %s: d = %b, not %b", stage, code,
             expected_code(value, made)))
    end
  endtask

  task check_asleep;
    begin
      `CHECK(ck === 0, ("fail: %s: ck is %b", stage, ck))
      `CHECK(done === 0, ("fail: %s: done is %b", stage, done))
      check_state(0, 0);
    end
  endtask

  // one clk period, sampling then converting
  task convert(input real difference, input integer value);
    integer ck_before, done_before;
    string label;
    begin
      vinp = COMMON_MODE + difference / 2;
      vinn = COMMON_MODE - difference / 2;
      label = stage;
      stage = $sformatf("%s, sampling", label);
      clk = 1;
      #0.5;
      `CHECK(done === 0, ("fail: %s: done is %b after clk rose", stage, done))
      `CHECK(ck === 0, ("fail: %s: ck is %b after clk rose", stage, ck))
      check_state(0, 0);
      stage = label;
      ck_before = ck_rises;
      done_before = done_rises;
      #(HIGH - 0.5);
      `CHECK(ck_rises == ck_before, ("fail: %s: ck rose %0d times while clk was high", stage,
             ck_rises - ck_before))
      `CHECK(done_rises == done_before, ("fail: %s: done rose while clk was high", stage))
      clk = 0;
      #(LOW - 1);
      `CHECK(ck_rises - ck_before == DECISIONS, ("fail: %s: %0d comparator clocks, not %0d", stage,
             ck_rises - ck_before, DECISIONS))
      `CHECK(done_rises - done_before == 1, ("fail: %s: done rose %0d times", stage, done_rises - done_before))
      `CHECK(done === 1, ("fail: %s: done is %b at the end of the conversion", stage, done))
      `CHECK(ck === 0, ("fail: %s: ck is %b at the end of the conversion", stage, ck))
      check_state(value, DECISIONS);
      #1;
    end
  endtask

  // pd high for some clk periods, falling lead ns before the last one ends
  task sleep(input integer periods, input real lead);
    integer period, ck_before, done_before;
    begin
      pd = 1;
      ck_before = ck_rises;
      done_before = done_rises;
      for (period = 1; period <= periods; period = period + 1) begin
        clk = 1;
        #0.5 check_asleep;
        #(HIGH - 0.5) clk = 0;
        #(LOW / 2) check_asleep;
        if (period < periods)
          #(LOW / 2);
        else begin
          #(LOW / 2 - lead) pd = 0;
          #lead;
        end
      end
      `CHECK(ck_rises == ck_before, ("fail: %s: ck rose %0d times", stage, ck_rises - ck_before))
      `CHECK(done_rises == done_before, ("fail: %s: done rose %0d times", stage, done_rises - done_before))
      stage = $sformatf("%s, after pd fell", stage);
      check_asleep;
    end
  endtask

  // pd rising after some decisions of a conversion
  // the input held for a whole sample
  task sample(input real difference);
    begin
      vinp = COMMON_MODE + difference / 2;
      vinn = COMMON_MODE - difference / 2;
      clk = 1;
      #HIGH;
    end
  endtask

  task interrupt(input real difference, input integer value, input integer made, input real after);
    integer decided_before, ck_before, done_before;
    real start;
    string label;
    begin
      sample(difference);
      decided_before = decided;
      start = $realtime;
      clk = 0;
      wait (decided - decided_before == made);
      #after check_state(value, made);
      pd = 1;
      label = stage;
      stage = $sformatf("%s, %0.2f ns after pd rose", label, RESET / 4);
      #(RESET / 4) check_asleep;
      stage = $sformatf("%s, with pd high", label);
      ck_before = ck_rises;
      done_before = done_rises;
      #(start + LOW - $realtime);
      `CHECK(ck_rises == ck_before, ("fail: %s: ck rose %0d times after pd rose", stage, ck_rises - ck_before))
      `CHECK(done_rises == done_before, ("fail: %s: done rose after pd rose", stage))
      check_asleep;
    end
  endtask

  // both outputs high at one decision
  task both_high(input real difference, input integer value, input integer at);
    integer ck_before;
    real start;
    begin
      both_at = at;
      sample(difference);
      ck_before = ck_rises;
      start = $realtime;
      clk = 0;
      wait (ck_rises - ck_before == at);
      #(DECISION + 10);
      `CHECK(outp === 1 && outn === 1, ("fail: %s: the comparator's outputs are %b and %b", stage, outp, outn))
      `CHECK(ck === 1 && ck_rises - ck_before == at, ("fail: %s: ck fell with both outputs high", stage))
      `CHECK(done === 0, ("fail: %s: done is %b", stage, done))
      check_state(value, at - 1);
      #(start + LOW - $realtime);
      both_at = 0;
    end
  endtask

  function automatic real centre(input integer value);
    centre = (value - 127.5) * LSB;
  endfunction

  integer value;

  initial begin
    #LIMIT;
    $display("fail: the bench had not finished after %0.0f ns", LIMIT);
    $display("FAIL %0d failures", failures + 1);
    $finish(0);
  end

  initial begin
    // wake
    stage = "asleep, waking 20 ns before clk rises";
    sleep(2, 20);
    stage = "code 200, first after waking 20 ns before clk rose";
    convert(centre(200), 200);
    stage = "asleep, waking 40 ns before clk rises";
    sleep(1, 40);
    stage = "code 37, first after waking 40 ns before clk rose";
    convert(centre(37), 37);
    stage = "asleep, waking 60 ns before clk rises";
    sleep(3, 60);
    stage = "code 129, first after waking 60 ns before clk rose";
    convert(centre(129), 129);

    // every code, and beyond full scale
    for (value = 0; value < 256; value = value + 1) begin
      stage = $sformatf("code %0d", value);
      convert(centre(value), value);
    end
    stage = "code 0, below full scale";
    convert(-1.5 * VDD * GAIN, 0);
    stage = "code 255, above full scale";
    convert(1.5 * VDD * GAIN, 255);

    // pd rising in a conversion
    stage = "code 183, pd rising while the comparator decides bit 4";
    interrupt(centre(183), 183, 3, RESET + DECISION / 2);
    stage = "asleep after pd rose in a conversion";
    sleep(1, 40);
    stage = "code 90, first after pd rose in a conversion";
    convert(centre(90), 90);
    stage = "code 90, pd rising after bit 4 was decided";
    interrupt(centre(90), 90, 4, RESET / 4);
    stage = "asleep after pd rose in a conversion";
    sleep(1, 40);
    stage = "code 183, first after pd rose in a conversion";
    convert(centre(183), 183);

    // both outputs high
    stage = "code 166, both outputs high at decision 3";
    both_high(centre(166), 166, 3);
    stage = "code 166, after both outputs were high";
    convert(centre(166), 166);

    if (failures == 0)
      $display("PASS %0d checks", checks);
    else
      $display("FAIL %0d failures", failures);
    $finish(0);
  end
endmodule
