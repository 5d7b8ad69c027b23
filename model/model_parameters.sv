//------------------------------------------------------------------------------
// model_parameters.sv  measured parameters, built in or from a file
//------------------------------------------------------------------------------

`timescale 1ps/1fs

module model_parameters (
  output real vdd_v,
  output real cell_current_ua,
  output real cell_exponent,
  output real reference_ratio,
  output real reference_exponent,
  output real replica_current_ua,
  output real replica_exponent,
  output real bl_cap_ff,
  output real blb_cap_ff,
  output real reference_cap_ff,
  output real timing_cap_ff,
  output real precharge_ps,
  output real detector_threshold_v,
  output real set_delay_ps,
  output real stop_delay_ps,
  output real wordline_fall_ps,
  output real wordline_rise_ps,
  output real replica_rise_ps,
  output real backstop_ps,
  output real write_ps,
  output real sense_sigma_mv,
  output real sense_seed,
  output real resolve_ps,
  output real read_fast_pc,
  output real write_fast_pc,
  output real compute_fast_pc,
  output real read_low_power_pc,
  output real write_low_power_pc,
  output real compute_low_power_pc,
  output real reference_rise_ps
);

  localparam int COUNT = 30;

  string names  [COUNT];
  real   values [COUNT];
  bit    given  [COUNT];

  //----------------------------------------------------------------------------
  // Built-in typical values
  //----------------------------------------------------------------------------

  initial begin
    // Measured by the agreement bench at typ unless noted
    names[0]  = "vdd_v";                values[0]  = 1.2;
    names[1]  = "cell_current_ua";      values[1]  = 32.8509;
    names[2]  = "cell_exponent";        values[2]  = 0.142877;
    names[3]  = "reference_ratio";      values[3]  = 0.49889;
    names[4]  = "reference_exponent";   values[4]  = 0.139388;
    names[5]  = "replica_current_ua";   values[5]  = 32.5427;
    names[6]  = "replica_exponent";     values[6]  = 0.133904;
    names[7]  = "bl_cap_ff";            values[7]  = 32.8446;
    names[8]  = "blb_cap_ff";           values[8]  = 33.034;
    names[9]  = "reference_cap_ff";     values[9]  = 33.4415;
    names[10] = "timing_cap_ff";        values[10] = 28.6195;
    names[11] = "precharge_ps";         values[11] = 217.025;
    names[12] = "detector_threshold_v"; values[12] = 0.48504;
    names[13] = "set_delay_ps";         values[13] = 280.67;
    names[14] = "stop_delay_ps";        values[14] = 354.57;
    names[15] = "wordline_fall_ps";     values[15] = 450.59;
    names[16] = "wordline_rise_ps";     values[16] = 613.882;
    names[17] = "replica_rise_ps";      values[17] = 587.808;
    names[18] = "backstop_ps";          values[18] = 2582.03;
    names[19] = "write_ps";             values[19] = 700.9;
    names[20] = "sense_sigma_mv";       values[20] = 11.14;             // offset bench at typ, lines at VDD-0.1 V, CI run of 3a2397d
    names[21] = "sense_seed";           values[21] = 1.0;
    names[22] = "resolve_ps";           values[22] = 200.0;             // SET to output latch, within the plan's 1 ns
    names[23] = "read_fast_pc";         values[23] = 5.55198;
    names[24] = "write_fast_pc";        values[24] = 2.96316;
    names[25] = "compute_fast_pc";      values[25] = 6.29081;
    names[26] = "read_low_power_pc";    values[26] = 5.43411;
    names[27] = "write_low_power_pc";   values[27] = 3.00564;
    names[28] = "compute_low_power_pc"; values[28] = 6.20522;
    names[29] = "reference_rise_ps";    values[29] = 613.219;

    load();
    publish();
  end

  //----------------------------------------------------------------------------
  // Parameter file
  //----------------------------------------------------------------------------

  // Every name must be given exactly once, so a file from an older bench
  // cannot silently fall back on a built-in value.
  task automatic load();
    string         file;
    integer        handle;
    integer        fields;
    integer        number;
    reg [8*256:1]  line;
    string         text;
    string         name;
    real           value;
    bit            known;

    if (!$value$plusargs("parameters=%s", file))
      return;

    handle = $fopen(file, "r");
    if (handle == 0)
      $fatal(1, "model_parameters: cannot read %s", file);

    for (int index = 0; index < COUNT; index++)
      given[index] = 1'b0;

    while (!$feof(handle)) begin
      line = 0;
      if ($fgets(line, handle) == 0)
        continue;
      text   = line;
      name   = "";
      fields = $sscanf(text, "%s %f", name, value);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "model_parameters: %s: no value in '%s'", file, name);

      known = 1'b0;
      for (int index = 0; index < COUNT; index++)
        if (names[index] == name) begin
          if (given[index])
            $fatal(1, "model_parameters: %s: %s given twice", file, name);
          values[index] = value;
          given[index]  = 1'b1;
          known         = 1'b1;
        end
      if (!known)
        $fatal(1, "model_parameters: %s: unknown name %s", file, name);
    end
    $fclose(handle);

    number = 0;
    for (int index = 0; index < COUNT; index++)
      if (!given[index]) begin
        $display("model_parameters: %s: %s missing", file, names[index]);
        number++;
      end
    if (number != 0)
      $fatal(1, "model_parameters: %s: %0d names missing", file, number);
  endtask

  task automatic publish();
    vdd_v                = values[0];
    cell_current_ua      = values[1];
    cell_exponent        = values[2];
    reference_ratio      = values[3];
    reference_exponent   = values[4];
    replica_current_ua   = values[5];
    replica_exponent     = values[6];
    bl_cap_ff            = values[7];
    blb_cap_ff           = values[8];
    reference_cap_ff     = values[9];
    timing_cap_ff        = values[10];
    precharge_ps         = values[11];
    detector_threshold_v = values[12];
    set_delay_ps         = values[13];
    stop_delay_ps        = values[14];
    wordline_fall_ps     = values[15];
    wordline_rise_ps     = values[16];
    replica_rise_ps      = values[17];
    backstop_ps          = values[18];
    write_ps             = values[19];
    sense_sigma_mv       = values[20];
    sense_seed           = values[21];
    resolve_ps           = values[22];
    read_fast_pc         = values[23];
    write_fast_pc        = values[24];
    compute_fast_pc      = values[25];
    read_low_power_pc    = values[26];
    write_low_power_pc   = values[27];
    compute_low_power_pc = values[28];
    reference_rise_ps    = values[29];
  endtask

endmodule
