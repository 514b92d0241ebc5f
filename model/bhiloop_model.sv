// =============================================================================
// bhiloop_model.sv  Real-number model of the bhiloop modulator
// =============================================================================

module bhiloop_model (
  input  logic       clk,
  input  logic       cal,
  input  logic [5:0] trim,
  input  real        vin,
  output logic       bs
);

  // ---------------------------------------------------------------------------
  // Parameters, fitted at one corner
  // ---------------------------------------------------------------------------
  real vref;          // differential reference (V)
  real a1;            // integrator 1 gain at x1 = 0
  real a1_slope;      // relative gain change per unit of x1
  real a1_curve;      // relative gain change per unit of x1 squared
  real pole1;         // 1 - leak of integrator 1 per clock
  real a2;            // integrator 2 gain from x1
  real b2;            // integrator 2 gain from the DAC
  real pole2;         // 1 - leak of integrator 2 per clock
  real offset;        // input-referred offset at trim code 32 (V)
  real trim_step;     // input-referred offset per trim code (V)
  real comp_offset;   // comparator offset, units of vref at x2
  real comp_hyst;     // comparator hysteresis, units of vref at x2
  real noise;         // input-referred white noise per clock, rms (V)
  real flicker;       // input-referred 1/f noise, density^2 = flicker/f (V^2)
  real clock_hz;      // clock frequency, sets the 1/f sections
  integer seed;

  function automatic [7:0] first_char(input [8*16-1:0] word);
    first_char = 0;
    for (int i = 15; i >= 0; i--)
      if (first_char == 0)
        first_char = word[8*i +: 8];
  endfunction

  // ---------------------------------------------------------------------------
  // Parameter file, +model=PATH, one "name value" a line
  // ---------------------------------------------------------------------------
  initial begin : read_parameters
    // vectors, not strings: Icarus compares string variables wrongly in case items
    reg [8*256-1:0] path, line;
    reg [8*16-1:0]  name;
    real value;
    integer file, found;
    logic [15:0] seen;

    if (!$value$plusargs("model=%s", path))
      $fatal(1, "bhiloop_model: no +model=PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "bhiloop_model: cannot open %0s", path);
    seen = '0;

    while (!$feof(file)) begin
      line = 0;
      found = $fgets(line, file);
      name = 0;
      if (found == 0 || $sscanf(line, "%s", name) != 1 || name == 0 || first_char(name) == "#")
        continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "bhiloop_model: unreadable line in %0s: %0s", path, line);
      case (name)
        "vref":        begin vref = value; seen[0] = 1; end
        "a1":          begin a1 = value; seen[1] = 1; end
        "a1_slope":    begin a1_slope = value; seen[2] = 1; end
        "a1_curve":    begin a1_curve = value; seen[3] = 1; end
        "pole1":       begin pole1 = value; seen[4] = 1; end
        "a2":          begin a2 = value; seen[5] = 1; end
        "b2":          begin b2 = value; seen[6] = 1; end
        "pole2":       begin pole2 = value; seen[7] = 1; end
        "offset":      begin offset = value; seen[8] = 1; end
        "trim_step":   begin trim_step = value; seen[9] = 1; end
        "comp_offset": begin comp_offset = value; seen[10] = 1; end
        "comp_hyst":   begin comp_hyst = value; seen[11] = 1; end
        "noise":       begin noise = value; seen[12] = 1; end
        "seed":        begin seed = $rtoi(value); seen[13] = 1; end
        "flicker":     begin flicker = value; seen[14] = 1; end
        "clock_hz":    begin clock_hz = value; seen[15] = 1; end
        default:       $fatal(1, "bhiloop_model: unknown parameter %0s in %0s", name, path);
      endcase
    end
    $fclose(file);

    if (seen != '1)
      $fatal(1, "bhiloop_model: parameters missing from %0s (found mask %b, bit 0 vref)", path, seen);
    if (vref <= 0.0 || clock_hz <= 0.0 || noise < 0.0 || flicker < 0.0)
      $fatal(1, "bhiloop_model: vref and clock_hz must be positive, noise and flicker not negative");
    start_flicker();
  end

  // ---------------------------------------------------------------------------
  // Gaussian noise, Box-Muller on the seeded generator
  // ---------------------------------------------------------------------------
  function automatic real uniform();
    integer draw;
    draw = $random(seed);
    return ($itor(draw) + 2147483648.0 + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle  = 2.0 * 3.14159265358979 * uniform();
    return radius * $cos(angle);
  endfunction

  // ---------------------------------------------------------------------------
  // 1/f noise, a sum of first-order sections
  // ---------------------------------------------------------------------------
  // Sections at half-decade corners from 10 Hz to 1 MHz, each of variance
  // flicker*ln(sqrt(10)), sum to a density^2 of flicker/f within about 1 dB
  // between the outer corners.
  localparam int SECTIONS = 11;
  real flicker_state [SECTIONS];
  real flicker_pole  [SECTIONS];
  real flicker_drive [SECTIONS];

  task automatic start_flicker();
    real spread;
    spread = $sqrt(flicker * $ln(10.0) / 2.0);
    for (int k = 0; k < SECTIONS; k++) begin
      flicker_pole[k]  = $exp(-2.0 * 3.14159265358979 * 10.0 * 10.0 ** (0.5 * k) / clock_hz);
      flicker_drive[k] = $sqrt(1.0 - flicker_pole[k] ** 2) * spread;
      flicker_state[k] = spread * gaussian();
    end
  endtask

  function automatic real flicker_sample();
    real sum;
    sum = 0.0;
    for (int k = 0; k < SECTIONS; k++) begin
      flicker_state[k] = flicker_pole[k] * flicker_state[k] + flicker_drive[k] * gaussian();
      sum += flicker_state[k];
    end
    return sum;
  endfunction

  // ---------------------------------------------------------------------------
  // Loop, in units of the reference
  // ---------------------------------------------------------------------------
  //   phase 1 of clock n:  v[n] = sign(x2[n] + comp_offset), hysteresis comp_hyst
  //   phase 2 of clock n:  x1[n+1] = pole1*x1[n] + g1(x1[n])*(u[n] - v[n])
  //                        x2[n+1] = pole2*x2[n] + a2*x1[n] - b2*v[n]
  //   g1(x) = a1*(1 + a1_slope*x + a1_curve*x^2)
  real x1, x2, v, u, g1, x1_next;

  initial begin
    x1 = 0.0;
    x2 = 0.0;
    v  = -1.0;
    bs = 1'b0;
  end

  always @(posedge clk) begin
    v  = (x2 + comp_offset > -0.5 * comp_hyst * v) ? 1.0 : -1.0;
    u  = ((cal ? 0.0 : vin) + offset + ($itor(trim) - 32.0) * trim_step
          + (noise > 0.0 ? noise * gaussian() : 0.0)
          + (flicker > 0.0 ? flicker_sample() : 0.0)) / vref;
    g1 = a1 * (1.0 + a1_slope * x1 + a1_curve * x1 * x1);

    x1_next = pole1 * x1 + g1 * (u - v);
    x2      = pole2 * x2 + a2 * x1 - b2 * v;
    x1      = x1_next;
    bs     <= v > 0.0;
  end

endmodule
