`timescale 1ns/1ps

module tb_ncl_pipe #(parameter real LIMIT = 100.0);
  localparam integer HANDSHAKES = 16;
  localparam real NULL_PHASE = 40.0;
  localparam real SKEW = 0.5;

  reg d0_0, d0_1, d1_0, d1_1, ki;
  wire ko, q0_0, q0_1, q1_0, q1_1, hi;

  ncl_pipe dut (.d0_0(d0_0), .d0_1(d0_1), .d1_0(d1_0), .d1_1(d1_1), .ko(ko),
                .q0_0(q0_0), .q0_1(q0_1), .q1_0(q1_0), .q1_1(q1_1), .ki(ki), .hi(hi));

  wire [3:0] d = {d1_1, d1_0, d0_1, d0_0};
  wire [3:0] q = {q1_1, q1_0, q0_1, q0_0};
  wire d_data = (d0_0 ^ d0_1) & (d1_0 ^ d1_1);
  wire d_null = d === 4'b0000;
  wire q_data = complete(q);
  wire q_null = q === 4'b0000;

  // a in bit 0 and b in bit 1; the sequence holds every ordered pair of the four values
  reg [1:0] tokens [0:HANDSHAKES - 1];
  initial begin
    tokens[0] = 0;  tokens[1] = 0;  tokens[2] = 1;  tokens[3] = 0;
    tokens[4] = 2;  tokens[5] = 0;  tokens[6] = 3;  tokens[7] = 1;
    tokens[8] = 1;  tokens[9] = 2;  tokens[10] = 1; tokens[11] = 3;
    tokens[12] = 2; tokens[13] = 2; tokens[14] = 3; tokens[15] = 3;
  end

  // bit 0 of the output is a xor b, bit 1 is a and b
  function automatic [1:0] expected(input [1:0] token);
    expected = {token[0] & token[1], token[0] ^ token[1]};
  endfunction

  reg armed = 0;
  reg finished = 0;
  reg sent_all = 0;
  reg received_all = 0;
  reg wave_data = 1;
  reg [3:0] q_last = 4'b0000;
  integer received = 0;
  real longest = 0.0;

  // the reduction of a vector with an X or Z bit is X
  function automatic unknown(input [5:0] ports);
    unknown = ^ports === 1'bx;
  endfunction

  task automatic fail(input string reason);
    if (!finished) begin
      finished = 1;
      $display("FAIL: %0s (at %0.3f ns)", reason, $realtime);
      $finish_and_return(1);
    end
  endtask

  // no X after the NULL phase
  always @(ko or q or hi)
    if (armed && unknown({ko, q, hi}))
      fail($sformatf("X on the ports after the NULL phase (ko %b, q %b, hi %b)", ko, q, hi));

  // input channel
  always @(ko)
    if (armed && ko === 1'b0 && !d_data)
      fail($sformatf("ko fell while the input %b was not complete DATA", d));
    else if (armed && ko === 1'b1 && !d_null)
      fail($sformatf("ko rose while the input %b was not all NULL", d));

  // output channel; the levels are taken from q itself, because the wires above may not have followed it yet
  function automatic complete(input [3:0] rails);
    complete = (rails[0] | rails[1]) & (rails[2] | rails[3]);
  endfunction

  always @(q)
    if (armed) begin
      if ((q[0] & q[1]) | (q[2] & q[3]))
        fail($sformatf("both rails of an output bit are high (q %b)", q));
      else if (wave_data && (q_last & ~q) != 0)
        fail($sformatf("an output rail fell during a DATA wavefront (q %b after %b)", q, q_last));
      else if (!wave_data && (~q_last & q) != 0)
        fail($sformatf("an output rail rose during a NULL wavefront (q %b after %b)", q, q_last));
      else if (wave_data && complete(q) === 1'b1) begin
        if (ki !== 1'b1)
          fail("the outputs became complete DATA while ki was low");
        else if (received >= HANDSHAKES)
          fail($sformatf("an output token beyond the %0d sent", HANDSHAKES));
        else if ({q[3], q[1]} !== expected(tokens[received]))
          fail($sformatf("token %0d: a %0d, b %0d gave xor %0d, and %0d", received, tokens[received][0],
                         tokens[received][1], q[1], q[3]));
        received = received + 1;
        wave_data = 0;
      end
      else if (!wave_data && q === 4'b0000) begin
        if (ki !== 1'b0)
          fail("the outputs became all NULL while ki was high");
        wave_data = 1;
      end
      q_last = q;
    end

  task automatic await_ko(input level, input integer handshake);
    real start;
    start = $realtime;
    fork
      wait (ko === level);
      #(LIMIT);
    join_any
    disable fork;
    if ($realtime - start > longest)
      longest = $realtime - start;
    if (ko !== level)
      fail($sformatf("handshake %0d: ko did not %0s within %0.0f ns", handshake, level ? "rise" : "fall", LIMIT));
  endtask

  task automatic await_q(input data, input integer handshake);
    real start;
    start = $realtime;
    fork
      wait (data ? q_data === 1'b1 : q_null);
      #(LIMIT);
    join_any
    disable fork;
    if ($realtime - start > longest)
      longest = $realtime - start;
    if (data ? q_data !== 1'b1 : !q_null)
      fail($sformatf("handshake %0d: the outputs did not become %0s within %0.0f ns", handshake,
                     data ? "complete DATA" : "all NULL", LIMIT));
  endtask

  // waveform for the gate coverage, when asked for
  string vcd;
  initial
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end

  // sender, one bit a skew after the other in turn
  // ki stays low through the NULL phase, because a model output is X for one path delay after power-up and a
  // register whose acknowledge is already high would latch that X
  integer sent;
  initial begin
    {d1_1, d1_0, d0_1, d0_0} = 4'b0000;
    ki = 1'b0;
    #(NULL_PHASE);
    if (unknown({ko, q, hi}) || ko !== 1'b1 || !q_null || hi !== 1'b1)
      fail($sformatf("after the NULL phase ko is %b, q %b and hi %b, not 1, 0000 and 1", ko, q, hi));
    armed = 1;
    for (sent = 0; sent < HANDSHAKES; sent = sent + 1) begin
      await_ko(1'b1, sent);
      #1;
      if (sent % 2) begin
        {d1_1, d1_0} = {tokens[sent][1], ~tokens[sent][1]};
        #(SKEW) {d0_1, d0_0} = {tokens[sent][0], ~tokens[sent][0]};
      end
      else begin
        {d0_1, d0_0} = {tokens[sent][0], ~tokens[sent][0]};
        #(SKEW) {d1_1, d1_0} = {tokens[sent][1], ~tokens[sent][1]};
      end
      await_ko(1'b0, sent);
      #1;
      if (sent % 2) begin
        {d0_1, d0_0} = 2'b00;
        #(SKEW) {d1_1, d1_0} = 2'b00;
      end
      else begin
        {d1_1, d1_0} = 2'b00;
        #(SKEW) {d0_1, d0_0} = 2'b00;
      end
    end
    await_ko(1'b1, HANDSHAKES);
    sent_all = 1;
  end

  // receiver; every third token is taken late, so that the pipeline fills and its gates hold
  integer taken;
  initial begin
    wait (armed);
    ki = 1'b1;
    for (taken = 0; taken < HANDSHAKES; taken = taken + 1) begin
      await_q(1'b1, taken);
      #(taken % 3 == 2 ? 20 : 1);
      ki = 1'b0;
      await_q(1'b0, taken);
      #1;
      ki = 1'b1;
    end
    received_all = 1;
  end

  initial begin
    wait (sent_all && received_all);
    #(LIMIT);
    if (received != HANDSHAKES)
      fail($sformatf("%0d output tokens for %0d input tokens", received, HANDSHAKES));
    else if (ko !== 1'b1 || !q_null)
      fail($sformatf("the pipeline did not settle to NULL (ko %b, q %b)", ko, q));
    else if (!finished) begin
      finished = 1;
      $display({"PASS: %0d handshakes on each channel, every output token the function of its input token, ",
                "longest wait %0.3f ns"}, HANDSHAKES, longest);
      $finish_and_return(0);
    end
  end
endmodule
