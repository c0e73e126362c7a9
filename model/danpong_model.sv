// Real-number model of danpong, a ping-pong auto-zero follower amplifier.
// Each pair of each half is a table of its output current against common mode and input
// difference, so the gm steering is in the table. A pair's offset capacitor is a state that
// zeroing pulls towards cancelling the pair's offset, through the zeroing loop's finite gain
// and time constant, and that the switches kick by their charge as the zeroing ends. The
// half in the signal path drives the Miller node X, and the output stage's table drives OUT
// into the load. The phases come from the sequencer's RTL.
`timescale 1ns / 1ps

module danpong_model (
  input  logic CLK,
  input  logic PD,
  input  logic CORE_RST,
  input  real  INP,
  input  real  INN,
  output real  OUT,
  output logic OUT_DRIVEN,
  output logic READY
);

  localparam int Halves = 2;
  localparam int Pairs = 2;           // 0: nMOS, 1: pMOS
  localparam int MaxTable = 4096;

  // phases
  logic ph1, ph2, ph3, ph4, rel, en;

  danpong_sequencer sequencer (
    .CLK      (CLK),
    .PD       (PD),
    .CORE_RST (CORE_RST),
    .PH1      (ph1),
    .PH2      (ph2),
    .PH3      (ph3),
    .PH4      (ph4),
    .REL      (rel),
    .READY    (READY),
    .EN       (en)
  );

  // parameters, read from the file named by +danpong_parameters
  real supply_voltage;
  real quiescent_x;
  real miller_capacitance;
  real x_capacitance;
  real load_resistance;
  real load_capacitance;
  real load_reference;
  real secondary_transconductance [Pairs];
  real zeroing_gain [Pairs];
  real zeroing_time_constant [Pairs];
  real handover_charge [Pairs];
  real pair_offset [Halves*Pairs];

  int  common_mode_points, difference_points;
  real common_mode_start, common_mode_step, difference_start, difference_step;
  real pair_current [Halves*Pairs*MaxTable];

  int  x_points, out_points;
  real x_start, x_step, out_start, out_step;
  real stage_current [MaxTable];

  // derived from the zeroing loop: output conductance and offset capacitance
  real output_conductance [Pairs];
  real offset_capacitance [Pairs];

  // state
  real held [Halves*Pairs];          // offset capacitor voltage against VZ
  real x, out;
  logic zeroing_before [Halves];

  // table lookups, linear between points and held at the edges
  function automatic int grid_index(input real value, input real start, input real step,
                              input int points);
    real position;
    position = (value - start) / step;
    if (position <= 0.0)
      return 0;
    if (position >= points - 1)
      return points - 2;
    return $rtoi(position);
  endfunction

  function automatic real fraction(input real value, input real start, input real step,
                                   input int index);
    real position;
    position = (value - start) / step - index;
    if (position < 0.0)
      return 0.0;
    if (position > 1.0)
      return 1.0;
    return position;
  endfunction

  function automatic real pair_output(input int pair_index, input real common_mode,
                                      input real difference);
    int  row, column, base;
    real across, along;
    row = grid_index(common_mode, common_mode_start, common_mode_step, common_mode_points);
    column = grid_index(difference, difference_start, difference_step, difference_points);
    across = fraction(common_mode, common_mode_start, common_mode_step, row);
    along = fraction(difference, difference_start, difference_step, column);
    base = pair_index * MaxTable;
    return (1.0 - across) * ((1.0 - along) * pair_current[base + row*difference_points + column]
                             + along * pair_current[base + row*difference_points + column + 1])
         + across * ((1.0 - along) * pair_current[base + (row+1)*difference_points + column]
                     + along * pair_current[base + (row+1)*difference_points + column + 1]);
  endfunction

  function automatic real stage_output(input real x_level, input real out_level);
    int  row, column;
    real across, along;
    row = grid_index(x_level, x_start, x_step, x_points);
    column = grid_index(out_level, out_start, out_step, out_points);
    across = fraction(x_level, x_start, x_step, row);
    along = fraction(out_level, out_start, out_step, column);
    return (1.0 - across) * ((1.0 - along) * stage_current[row*out_points + column]
                             + along * stage_current[row*out_points + column + 1])
         + across * ((1.0 - along) * stage_current[(row+1)*out_points + column]
                     + along * stage_current[(row+1)*out_points + column + 1]);
  endfunction

  // parameter file: one named entry a line, tables as their values in rows
  localparam int Entries = 18;

  task automatic read_parameters();
    string path;
    int    handle, code, pair, count, entry;
    logic [Entries-1:0] seen;
    real   first, second, third, fourth;
    reg [8*48-1:0] name;
    if (!$value$plusargs("danpong_parameters=%s", path))
      $fatal(1, "danpong_model: no +danpong_parameters=FILE");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "danpong_model: cannot open %0s", path);
    seen = '0;
    foreach (pair_offset[index])
      pair_offset[index] = 0.0;
    while (!$feof(handle)) begin
      name = 0;
      code = $fscanf(handle, "%s", name);
      if (code != 1)
        break;
      case (name)
        "supply_voltage": begin
          entry = 0;
          code = $fscanf(handle, "%f", supply_voltage);
        end
        "quiescent_x": begin
          entry = 1;
          code = $fscanf(handle, "%f", quiescent_x);
        end
        "miller_capacitance": begin
          entry = 2;
          code = $fscanf(handle, "%f", miller_capacitance);
        end
        "x_capacitance": begin
          entry = 3;
          code = $fscanf(handle, "%f", x_capacitance);
        end
        "load_resistance": begin
          entry = 4;
          code = $fscanf(handle, "%f", load_resistance);
        end
        "load_capacitance": begin
          entry = 5;
          code = $fscanf(handle, "%f", load_capacitance);
        end
        "load_reference": begin
          entry = 6;
          code = $fscanf(handle, "%f", load_reference);
        end
        "secondary_transconductance": begin
          entry = 7;
          code = $fscanf(handle, "%f %f", first, second) - 1;
          secondary_transconductance[0] = first;
          secondary_transconductance[1] = second;
        end
        "zeroing_gain": begin
          entry = 8;
          code = $fscanf(handle, "%f %f", first, second) - 1;
          zeroing_gain[0] = first;
          zeroing_gain[1] = second;
        end
        "zeroing_time_constant": begin
          entry = 9;
          code = $fscanf(handle, "%f %f", first, second) - 1;
          zeroing_time_constant[0] = first;
          zeroing_time_constant[1] = second;
        end
        "handover_charge": begin
          entry = 10;
          code = $fscanf(handle, "%f %f", first, second) - 1;
          handover_charge[0] = first;
          handover_charge[1] = second;
        end
        "pair_grid": begin
          entry = 11;
          code = $fscanf(handle, "%d %f %f %d %f %f", common_mode_points, common_mode_start,
                         common_mode_step, difference_points, difference_start,
                         difference_step) - 5;
        end
        "pair_current": begin
          code = $fscanf(handle, "%d", pair);
          if (code != 1 || pair < 0 || pair >= Halves*Pairs || !seen[11]
              || common_mode_points * difference_points > MaxTable)
            $fatal(1, "danpong_model: bad pair_current header in %0s", path);
          entry = 12 + pair;
          for (count = 0; count < common_mode_points * difference_points; count++) begin
            code = $fscanf(handle, "%f", first);
            pair_current[pair*MaxTable + count] = first;
            if (code != 1)
              $fatal(1, "danpong_model: pair_current %0d cut short in %0s", pair, path);
          end
        end
        "stage_grid": begin
          entry = 16;
          code = $fscanf(handle, "%d %f %f %d %f %f", x_points, x_start, x_step,
                         out_points, out_start, out_step) - 5;
        end
        "stage_current": begin
          if (!seen[16] || x_points * out_points > MaxTable)
            $fatal(1, "danpong_model: bad stage table header in %0s", path);
          entry = 17;
          for (count = 0; count < x_points * out_points; count++) begin
            code = $fscanf(handle, "%f", first);
            stage_current[count] = first;
            if (code != 1)
              $fatal(1, "danpong_model: stage_current cut short in %0s", path);
          end
        end
        // optional, for mismatch: input-referred offset of each pair, half A first
        "pair_offset": begin
          entry = -1;
          code = $fscanf(handle, "%f %f %f %f", first, second, third, fourth) - 3;
          pair_offset[0] = first;
          pair_offset[1] = second;
          pair_offset[2] = third;
          pair_offset[3] = fourth;
        end
        default:
          $fatal(1, "danpong_model: unknown parameter '%0s' in %0s", name, path);
      endcase
      if (code != 1)
        $fatal(1, "danpong_model: parameter '%0s' unreadable in %0s", name, path);
      if (entry >= 0) begin
        if (seen[entry])
          $fatal(1, "danpong_model: parameter '%0s' given twice in %0s", name, path);
        seen[entry] = 1'b1;
      end
    end
    $fclose(handle);
    if (seen != '1)
      $fatal(1, "danpong_model: parameters missing in %0s (found %b)", path, seen);
  endtask

  // time step in ns, 1 unless +time_step_ns says otherwise
  real time_step;

  initial begin
    read_parameters();
    if (!$value$plusargs("time_step_ns=%f", time_step))
      time_step = 1.0;

    // zeroing loop: gain = |gm_s| / g_out, time constant = C / (|gm_s| + g_out)
    for (int pair = 0; pair < Pairs; pair++) begin
      output_conductance[pair] = (secondary_transconductance[pair] < 0.0
                                  ? -secondary_transconductance[pair]
                                  : secondary_transconductance[pair]) / zeroing_gain[pair];
      offset_capacitance[pair] = zeroing_time_constant[pair]
                                 * (output_conductance[pair] * (1.0 + zeroing_gain[pair]));
    end

    foreach (held[index])
      held[index] = 0.0;
    zeroing_before[0] = 1'b0;
    zeroing_before[1] = 1'b0;
    out = load_reference;
    x = load_reference;
    OUT = out;
    OUT_DRIVEN = 1'b0;

    forever begin
      #(time_step);
      step(time_step * 1e-9);
    end
  end

  // one time step
  task automatic step(input real dt);
    real common_mode, difference, x_current, x_conductance, current;
    real stage, determinant, x_rate, out_rate, miller, node_x, node_out;
    logic zeroing, signal;
    int index;

    common_mode = INP;
    difference = INP - INN;
    x_current = 0.0;
    x_conductance = 0.0;

    for (int half = 0; half < Halves; half++) begin
      zeroing = en & (half == 0 ? ph1 : ph4);
      signal = en & (half == 0 ? ph2 : ph3);
      for (int pair = 0; pair < Pairs; pair++) begin
        index = half*Pairs + pair;

        // zeroing: inputs shorted, output on its own offset capacitor
        if (zeroing) begin
          current = pair_output(index, common_mode, pair_offset[index])
                    + (secondary_transconductance[pair] - output_conductance[pair]) * held[index];
          held[index] += dt * current / offset_capacitance[pair];
        end

        // handover: the opening switches leave their charge on the capacitor
        if (zeroing_before[half] && !zeroing)
          held[index] += handover_charge[pair] / offset_capacitance[pair];

        // signal: output into X
        if (signal) begin
          x_current += pair_output(index, common_mode, difference + pair_offset[index])
                       + secondary_transconductance[pair] * held[index];
          x_conductance += output_conductance[pair];
        end
      end
      zeroing_before[half] = zeroing;
    end

    if (en && rel) begin
      // X:   (Cx + Cc) x' - Cc out'         = i_in - g_x (x - x_q)
      // OUT: -Cc x'       + (CL + Cc) out'  = i_stage(x, out) - (out - v_ref) / R_L
      miller = miller_capacitance;
      stage = stage_output(x, out);
      node_x = x_current - x_conductance * (x - quiescent_x);
      node_out = stage - (out - load_reference) / load_resistance;
      determinant = (x_capacitance + miller) * (load_capacitance + miller) - miller * miller;
      x_rate = ((load_capacitance + miller) * node_x + miller * node_out) / determinant;
      out_rate = (miller * node_x + (x_capacitance + miller) * node_out) / determinant;
      x += dt * x_rate;
      out += dt * out_rate;
      OUT_DRIVEN = 1'b1;
    end else begin
      // output stage off, X tied to OUT, the load alone on OUT
      out += dt * (load_reference - out) / (load_resistance * load_capacitance);
      x = out;
      OUT_DRIVEN = 1'b0;
    end

    if (out < 0.0) out = 0.0;
    if (out > supply_voltage) out = supply_voltage;
    if (x < 0.0) x = 0.0;
    if (x > supply_voltage) x = supply_voltage;
    OUT = out;
  endtask

endmodule
