// Model parameters from a parameter file
`timescale 1ps / 1fs

package menflat_params;
  localparam int CODES = 16;
  localparam int TRIMS = 4;
  localparam int TUNES = 13;
  localparam real TUNE_STEP = 0.1;
  localparam int TAIL_POINTS = 161;
  localparam real TAIL_STEP = 100e-9;
  localparam int TAIL_SHARES = 7;

  real tank_hz [CODES][TUNES];
  real icp_up [TRIMS][TUNES];
  real icp_dn [TRIMS][TUNES];
  real filter_r, filter_c1, filter_c2;
  real pfd_reset, wide_threshold;
  real fb_delay, tap_delay;
  real cp_enable, ldo_start, bias_start;
  real vclamp, vreg;
  real tail_share [TAIL_POINTS];
  real tail_shift [TAIL_SHARES];
  real tail_tau;

  bit tank_set [CODES][TUNES];
  bit up_set [TRIMS][TUNES];
  bit dn_set [TRIMS][TUNES];
  bit share_set [TAIL_POINTS];
  bit shift_set [TAIL_SHARES];
  bit [13:0] scalar_set;

  // first non-blank character of a line read by $fgets, which fills the low bytes
  function automatic byte first_character(input reg [8*256-1:0] line);
    for (int n = 255; n >= 0; n--)
      if (line[8*n +: 8] != 8'h00 && line[8*n +: 8] != " " && line[8*n +: 8] != 8'h09)
        return line[8*n +: 8];
    return 8'h00;
  endfunction

  // Read NAME I J VALUE lines and return the number of problems found.
  function automatic int load(input string path);
    int fd, fields, i, j, problems;
    reg [8*256-1:0] line;
    reg [8*32-1:0] name;
    real value;

    problems = 0;
    scalar_set = '0;
    foreach (tank_set[c, k]) tank_set[c][k] = 0;
    foreach (up_set[t, k]) begin
      up_set[t][k] = 0;
      dn_set[t][k] = 0;
    end
    foreach (share_set[k]) share_set[k] = 0;
    foreach (shift_set[k]) shift_set[k] = 0;

    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("model error: cannot open parameter file %s", path);
      return 1;
    end

    while (!$feof(fd)) begin
      line = '0;
      if ($fgets(line, fd) == 0) break;
      name = '0;
      fields = $sscanf(line, "%s %d %d %f", name, i, j, value);
      if (fields <= 0 || first_character(line) == "#") continue;
      if (fields != 4) begin
        if (fields > 0 && name != '0) begin
          $display("model error: unreadable parameter line: %0s", line);
          problems++;
        end
        continue;
      end
      if (name == "tank_hz" && i >= 0 && i < CODES && j >= 0 && j < TUNES) begin
        tank_hz[i][j] = value;
        tank_set[i][j] = 1;
      end else if (name == "icp_up" && i >= 0 && i < TRIMS && j >= 0 && j < TUNES) begin
        icp_up[i][j] = value;
        up_set[i][j] = 1;
      end else if (name == "icp_dn" && i >= 0 && i < TRIMS && j >= 0 && j < TUNES) begin
        icp_dn[i][j] = value;
        dn_set[i][j] = 1;
      end else if (name == "tail_share" && i == 0 && j >= 0 && j < TAIL_POINTS) begin
        tail_share[j] = value;
        share_set[j] = 1;
      end else if (name == "tail_shift" && i == 0 && j >= 0 && j < TAIL_SHARES) begin
        tail_shift[j] = value;
        shift_set[j] = 1;
      end
      else if (name == "filter_r") begin filter_r = value; scalar_set[0] = 1; end
      else if (name == "filter_c1") begin filter_c1 = value; scalar_set[1] = 1; end
      else if (name == "filter_c2") begin filter_c2 = value; scalar_set[2] = 1; end
      else if (name == "pfd_reset") begin pfd_reset = value; scalar_set[3] = 1; end
      else if (name == "wide_threshold") begin wide_threshold = value; scalar_set[4] = 1; end
      else if (name == "fb_delay") begin fb_delay = value; scalar_set[5] = 1; end
      else if (name == "tap_delay") begin tap_delay = value; scalar_set[6] = 1; end
      else if (name == "cp_enable") begin cp_enable = value; scalar_set[7] = 1; end
      else if (name == "ldo_start") begin ldo_start = value; scalar_set[8] = 1; end
      else if (name == "bias_start") begin bias_start = value; scalar_set[9] = 1; end
      else if (name == "vclamp") begin vclamp = value; scalar_set[10] = 1; end
      else if (name == "vreg") begin vreg = value; scalar_set[11] = 1; end
      else if (name == "tail_tau") begin tail_tau = value; scalar_set[12] = 1; end
      else begin
        $display("model error: unknown parameter %0s %0d %0d", name, i, j);
        problems++;
      end
    end
    $fclose(fd);

    // every entry must be present
    if (scalar_set[12:0] != 13'h1fff) begin
      $display("model error: scalar parameters missing, mask %b", scalar_set[12:0]);
      problems++;
    end
    if (scalar_set[12] && !(tail_tau > 0.0)) begin
      $display("model error: tail_tau must be positive");
      problems++;
    end
    foreach (share_set[k]) if (!share_set[k]) begin
      $display("model error: tail_share 0 %0d missing", k);
      problems++;
    end
    foreach (shift_set[k]) if (!shift_set[k]) begin
      $display("model error: tail_shift 0 %0d missing", k);
      problems++;
    end
    foreach (tank_set[c, k]) if (!tank_set[c][k]) begin
      $display("model error: tank_hz %0d %0d missing", c, k);
      problems++;
    end
    foreach (up_set[t, k]) if (!up_set[t][k] || !dn_set[t][k]) begin
      $display("model error: icp_up or icp_dn %0d %0d missing", t, k);
      problems++;
    end
    return problems;
  endfunction

  localparam int TANK = 0, UP = 1, DOWN = 2;

  function automatic real entry(input int table_id, input int row, input int k);
    case (table_id)
      TANK: return tank_hz[row][k];
      UP: return icp_up[row][k];
      default: return icp_dn[row][k];
    endcase
  endfunction

  // interpolate along tune, held flat past the ends of the table
  function automatic real along_tune(input int table_id, input int row, input real tune);
    real position;
    int index;
    position = tune / TUNE_STEP;
    if (position <= 0.0) return entry(table_id, row, 0);
    if (position >= TUNES - 1) return entry(table_id, row, TUNES - 1);
    index = $rtoi(position);
    return entry(table_id, row, index)
           + (position - index) * (entry(table_id, row, index + 1) - entry(table_id, row, index));
  endfunction

  function automatic real tank_frequency(input int code, input real tune);
    return along_tune(TANK, code, tune);
  endfunction

  function automatic real pump_up(input int trim, input real tune);
    return along_tune(UP, trim, tune);
  endfunction

  function automatic real pump_down(input int trim, input real tune);
    return along_tune(DOWN, trim, tune);
  endfunction

  // tail share at which each tail_shift entry was read
  function automatic real shift_share(input int k);
    case (k)
      0: return 0.25;
      1: return 0.40;
      2: return 0.55;
      3: return 0.70;
      4: return 0.85;
      5: return 0.95;
      default: return 1.00;
    endcase
  endfunction

  // tail share at a time after en_bias, held at the last entry past the table's end
  function automatic real tail_share_at(input real since);
    real position;
    int index;
    position = since / TAIL_STEP;
    if (position <= 0.0) return tail_share[0];
    if (position >= TAIL_POINTS - 1) return tail_share[TAIL_POINTS - 1];
    index = $rtoi(position);
    return tail_share[index] + (position - index) * (tail_share[index + 1] - tail_share[index]);
  endfunction

  // Oscillator shift (Hz) at a tail share: held below the lowest share, and the last segment
  // carried on above the settled one.
  function automatic real tail_frequency_shift(input real share);
    int index;
    if (share <= shift_share(0)) return tail_shift[0];
    index = 0;
    while (index < TAIL_SHARES - 2 && share > shift_share(index + 1)) index++;
    return tail_shift[index] + (share - shift_share(index)) / (shift_share(index + 1) - shift_share(index))
           * (tail_shift[index + 1] - tail_shift[index]);
  endfunction
endpackage
