// Follower around danpong_model on the thd bench's schedule, writing OUT to a record
`timescale 1ns / 1ps

module danpong_model_tb;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic core_rst = 1'b0;
  real  inp, out;
  logic out_driven, ready;

  danpong_model dut (
    .CLK        (clk),
    .PD         (pd),
    .CORE_RST   (core_rst),
    .INP        (inp),
    .INN        (out),
    .OUT        (out),
    .OUT_DRIVEN (out_driven),
    .READY      (ready)
  );

  // stimulus settings
  string record;
  reg [8*8-1:0] wave;
  real level, amplitude, frequency, start_ns, stop_ns, record_step_ns, input_step_ns;

  function automatic real setting(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return fallback;
  endfunction

  // an unknown level is recorded as -1
  function automatic int level_of(input logic value);
    return value === 1'b1 ? 1 : value === 1'b0 ? 0 : -1;
  endfunction

  // 1.6 MHz clock from 100 ns, as in the transistor benches
  initial begin
    #100;
    forever begin
      clk = 1'b1;
      #312.5;
      clk = 1'b0;
      #312.5;
    end
  end

  // PD and the core reset rise after time zero, because the RTL's flops reset on the
  // edge; the core reset lets go at 1 us and PD falls at 5 us
  initial begin
    #1;
    pd = 1'b1;
    core_rst = 1'b1;
    #999 core_rst = 1'b0;
    #4000 pd = 1'b0;
  end

  // input: sine, step or ramp from level, starting at start_ns
  initial begin
    int handle;
    real now;
    if (!$value$plusargs("wave=%s", wave))
      wave = "sine";
    if (!$value$plusargs("record=%s", record))
      $fatal(1, "danpong_model_tb: no +record=FILE");
    level = setting("level", 1.65);
    amplitude = setting("amplitude", 0.0);
    frequency = setting("frequency", 20e3);
    start_ns = setting("start_ns", 14500.0);
    stop_ns = setting("stop_ns", 114500.0);
    record_step_ns = setting("record_step_ns", 10.0);
    input_step_ns = setting("time_step_ns", 1.0);
    if (wave != "sine" && wave != "step" && wave != "ramp")
      $fatal(1, "danpong_model_tb: unknown +wave=%0s", wave);

    handle = $fopen(record, "w");
    if (handle == 0)
      $fatal(1, "danpong_model_tb: cannot write %0s", record);
    $fdisplay(handle, "time v(inp) v(out) v(ready) driven");

    inp = level;
    fork
      // input, at the model's time step
      forever begin
        now = $realtime;
        if (now >= start_ns)
          case (wave)
            // amplitude in V, frequency in Hz
            "sine": inp = level + amplitude * $sin(2.0 * 3.14159265358979 * frequency
                                                   * (now - start_ns) * 1e-9);
            // amplitude is the step's height
            "step": inp = level + amplitude;
            // amplitude is the slope in V/s
            "ramp": inp = level + amplitude * (now - start_ns) * 1e-9;
          endcase
        #(input_step_ns);
      end
      // record
      while ($realtime < stop_ns) begin
        $fdisplay(handle, "%.6e %.9e %.9e %0d %0d", $realtime * 1e-9, inp, out, level_of(ready),
                  level_of(out_driven));
        #(record_step_ns);
      end
    join_any
    $fclose(handle);
    $finish;
  end

endmodule
