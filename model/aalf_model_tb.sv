`timescale 1ns / 1ps

`ifndef AALF_TB_RANGE
`define AALF_TB_RANGE 1'b0
`endif

module aalf_model_tb;

  localparam real HALF_PERIOD_NS = 3906.25;
  localparam real ROW_LEAD_NS = 0.001;
  localparam real COMMON_MODE_V = 0.6;
  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  real vp = COMMON_MODE_V;
  real vn = COMMON_MODE_V;
  real op, on;
  real vout;
  logic p1;

  aalf_model #(.RANGE(`AALF_TB_RANGE)) u_lpf (.clk(clk), .vinp(vp), .vinn(vn), .voutp(op), .voutn(on));

  assign vout = op - on;
  assign p1 = u_lpf.p1;

  string record, stimulus;
  real stop_s, amplitude_v, step_s, frequency_hz, update_ns;
  real row_s;
  int file;

  function automatic real number(string name);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "aalf_model_tb: +%s= is missing", name);
    if ($sscanf(text, "%f", value) != 1 || $sscanf(text, "%f%s", value, rest) == 2)
      $fatal(1, "aalf_model_tb: +%s=%s is not a number", name, text);
    return value;
  endfunction

  // $realtime is read alone, because Verilator truncates it to whole time units inside an expression
  function automatic real now_ns;
    real now;
    now = $realtime;
    return now;
  endfunction

  function automatic real now_s;
    return 1.0e-9 * now_ns();
  endfunction

  task automatic write_row;
    $fwrite(file, "%.12e %.10e %0d\n", now_s(), vout, p1);
  endtask

  // Icarus strobes plain variables only
  task automatic strobe_row;
    row_s = now_s();
    $fstrobe(file, "%.12e %.10e %0d", row_s, vout, p1);
  endtask

  // arguments
  initial begin
    if (!$value$plusargs("record=%s", record))
      $fatal(1, "aalf_model_tb: +record= is missing");
    if (!$value$plusargs("stimulus=%s", stimulus))
      $fatal(1, "aalf_model_tb: +stimulus= is missing");
    stop_s = number("stop");
    if (!(stop_s > 0.0))
      $fatal(1, "aalf_model_tb: stop time %g s must be positive", stop_s);
    amplitude_v = number("amplitude");
    if (stimulus == "step") begin
      step_s = number("step_time");
      if (!(step_s >= 0.0 && step_s < stop_s))
        $fatal(1, "aalf_model_tb: step time %g s lies outside the record of %g s", step_s, stop_s);
    end else if (stimulus == "sine") begin
      frequency_hz = number("frequency");
      update_ns = number("update_ns");
      if (!(frequency_hz > 0.0 && update_ns >= 0.001))
        $fatal(1, "aalf_model_tb: sine of %g Hz updated every %g ns", frequency_hz, update_ns);
    end else begin
      $fatal(1, "aalf_model_tb: stimulus %s is neither step nor sine", stimulus);
    end

    // record
    file = $fopen(record, "w");
    if (file == 0)
      $fatal(1, "aalf_model_tb: cannot open %s", record);
    $fwrite(file, "time vout p1\n");
    strobe_row();

    // stimulus and clock until the stop
    fork
      drive_input();
      drive_clock();
    join_none

    #(stop_s * 1.0e9);
    strobe_row();
    #(ROW_LEAD_NS);
    $fclose(file);
    $display("aalf_model_tb: done at %.12e s", stop_s);
    $finish;
  end

  task automatic drive_input;
    real deviation;
    if (stimulus == "step") begin
      #(step_s * 1.0e9);
      vp = COMMON_MODE_V + 0.5 * amplitude_v;
      vn = COMMON_MODE_V - 0.5 * amplitude_v;
    end else begin
      forever begin
        deviation = 0.5 * amplitude_v * $sin(2.0 * PI * frequency_hz * now_s());
        vp = COMMON_MODE_V + deviation;
        vn = COMMON_MODE_V - deviation;
        #(update_ns);
      end
    end
  endtask

  // the output and p1 move only at clk edges, so a row before and one at each edge hold the whole record
  task automatic drive_clock;
    while (now_ns() + HALF_PERIOD_NS < stop_s * 1.0e9) begin
      #(HALF_PERIOD_NS - ROW_LEAD_NS);
      write_row();
      #(ROW_LEAD_NS);
      clk = ~clk;
      strobe_row();
    end
  endtask

endmodule
