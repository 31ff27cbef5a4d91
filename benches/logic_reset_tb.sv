// Reset test of the channel logic

`timescale 1ns / 1ns

module logic_reset_tb;

  localparam int Period = 100;
  localparam int Width = 10;
  localparam int Unknown = 250;
  localparam int Search = 90;

  // Output word: trim[4:0] cal cal_run cal_rst done armed
  localparam logic [Width-1:0] InReset = {5'b10000, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0};
  localparam logic [Width-1:0] RampRunning = {5'b10000, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0};
  localparam logic [Width-1:0] Armed = {5'b11111, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1};

  logic clk;
  logic cmp;
  logic pk;
  logic read;
  logic rreq;
  logic cold_rst_n;
  logic warm_rst_n;
  logic [Width-1:0] cold_out;
  logic [Width-1:0] warm_out;
  logic [Width-1:0] cold_seen;
  logic [Width-1:0] warm_seen;
  int checks;
  int wrong;

  // Cold start: reset asserted as the inputs become defined
  sahel_logic cold (
      .clk    (clk),
      .rst_n  (cold_rst_n),
      .cmp    (cmp),
      .pk     (pk),
      .read   (read),
      .rreq   (rreq),
      .trim   (cold_out[9:5]),
      .cal    (cold_out[4]),
      .cal_run(cold_out[3]),
      .cal_rst(cold_out[2]),
      .done   (cold_out[1]),
      .armed  (cold_out[0])
  );

  // Warm start: the clock runs with reset released before it is asserted
  sahel_logic warm (
      .clk    (clk),
      .rst_n  (warm_rst_n),
      .cmp    (cmp),
      .pk     (pk),
      .read   (read),
      .rreq   (rreq),
      .trim   (warm_out[9:5]),
      .cal    (warm_out[4]),
      .cal_run(warm_out[3]),
      .cal_rst(warm_out[2]),
      .done   (warm_out[1]),
      .armed  (warm_out[0])
  );

  function automatic string bit_name(int index);
    case (index)
      4: return "cal";
      3: return "cal_run";
      2: return "cal_rst";
      1: return "done";
      0: return "armed";
      default: return $sformatf("trim[%0d]", index - 5);
    endcase
  endfunction

  // Compare one output word with its expected value, bit by bit
  task automatic check(input string name, input logic [Width-1:0] actual,
                       input logic [Width-1:0] expected, inout logic [Width-1:0] seen,
                       input string when);
    for (int index = 0; index < Width; index++) begin
      checks++;
      if (actual[index] === 1'bx || actual[index] === 1'bz) begin
        if (!seen[index]) $display("unknown: %s.%s %s at %0t ns", name, bit_name(index), when, $time);
        seen[index] = 1'b1;
      end else if (actual[index] !== expected[index]) begin
        wrong++;
        $display("wrong: %s.%s is %b %s at %0t ns, expected %b", name, bit_name(index),
                 actual[index], when, $time, expected[index]);
      end
    end
  endtask

  // Sample both words at the falling edge, where they have settled
  task automatic sample(input logic [Width-1:0] cold_expected, input string cold_when,
                        input logic [Width-1:0] warm_expected, input string warm_when);
    @(negedge clk);
    check("cold", cold_out, cold_expected, cold_seen, cold_when);
    check("warm", warm_out, warm_expected, warm_seen, warm_when);
  endtask

  // Unknown inputs, then a 10 MHz clock from the end of that interval
  initial begin
    clk = 1'bx;
    #Unknown clk = 1'b0;
    forever #(Period / 2) clk = ~clk;
  end

  initial begin
    checks = 0;
    wrong = 0;
    cold_seen = '0;
    warm_seen = '0;
    {cmp, pk, read, rreq, cold_rst_n, warm_rst_n} = 'x;

    // Define the inputs with PK high, no read and the ramp below VREF
    #Unknown;
    $display("inputs defined at %0t ns", $time);
    cmp = 1'b0;
    pk = 1'b1;
    read = 1'b0;
    rreq = 1'b0;
    cold_rst_n = 1'b0;
    warm_rst_n = 1'b1;

    // Release cold after two rising edges, 20 ns after a falling edge
    repeat (2) @(negedge clk);
    check("cold", cold_out, InReset, cold_seen, "in reset");
    #20 cold_rst_n = 1'b1;
    $display("cold released at %0t ns", $time);

    // Reset warm at the next falling edge and release it alike
    @(negedge clk);
    warm_rst_n = 1'b0;
    $display("warm reset at %0t ns", $time);
    @(negedge clk);
    sample(RampRunning, "in the first trial", InReset, "in reset");
    #20 warm_rst_n = 1'b1;
    $display("warm released at %0t ns", $time);

    // Two periods of synchronizer after release, then the first trial
    repeat (2) sample(RampRunning, "in the first trial", InReset, "in the synchronizer");
    repeat (4) sample(RampRunning, "in the first trial", RampRunning, "in the first trial");

    // Every trial sees CMP low, so the search ends at code 31 and PK arms
    repeat (Search) @(negedge clk);
    repeat (3) sample(Armed, "after calibration", Armed, "after calibration");

    $display("unknown_outputs %0d", $countones(cold_seen) + $countones(warm_seen));
    $display("wrong_outputs %0d", wrong);
    $display("checks %0d", checks);
    $finish;
  end

endmodule
