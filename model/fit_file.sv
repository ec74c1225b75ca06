`timescale 1ps/1fs

module fit_file;
  localparam int MAX_BANDS = 8;
  localparam int MAX_POINTS = 32;
  localparam int MAX_OFFSETS = 16;
  localparam int MAX_TRANSFERS = 8;

  string corner;
  real vdd, vmid, fref;
  real r_ohm, c1_f, c2_f, cnode_f, preset_ohm;
  real pfd_reset_s, div_delay_s;
  int bands, points;
  real vx[0:MAX_POINTS-1];
  real freq_table[0:MAX_BANDS-1][0:MAX_POINTS-1];
  real iup_table[0:MAX_BANDS-1][0:MAX_POINTS-1];
  real idn_table[0:MAX_BANDS-1][0:MAX_POINTS-1];
  int transfers, transfer_points;
  real transfer_vctrl[0:MAX_TRANSFERS-1];
  real transfer_iup_a[0:MAX_TRANSFERS-1];
  real transfer_idn_a[0:MAX_TRANSFERS-1];
  real offset_table[0:MAX_OFFSETS-1];
  real charge_table[0:MAX_TRANSFERS-1][0:MAX_OFFSETS-1];
  bit loaded = 0;

  localparam int MAX_TOKENS = MAX_POINTS + 4;
  localparam int KEYS = 20;
  string key_names[0:KEYS-1];

  string path;
  string tokens[0:MAX_TOKENS-1];
  int token_count;
  bit seen[0:KEYS-1];
  bit seen_row[0:2][0:MAX_BANDS-1];
  bit measured[0:MAX_BANDS-1];
  bit seen_charges[0:MAX_TRANSFERS-1];

  function automatic void split(input string line);
    int start = -1;
    byte c;
    token_count = 0;
    for (int i = 0; i <= line.len(); i++) begin
      if (i < line.len()) c = line[i];
      else c = " ";
      // space, tab, line feed, carriage return
      if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
        if (start >= 0) begin
          // a line with too many items is still counted as too long
          if (token_count < MAX_TOKENS) tokens[token_count] = line.substr(start, i - 1);
          token_count++;
        end
        start = -1;
      end else if (start < 0)
        start = i;
    end
  endfunction

  function automatic real number(input string word, input int line_number);
    real value;
    string rest;
    if ($sscanf(word, "%g%s", value, rest) != 1)
      $fatal(1, "%s:%0d: not a number: %s", path, line_number, word);
    return value;
  endfunction

  function automatic int whole(input string word, input int line_number);
    real value = number(word, line_number);
    if (value != $rtoi(value) || value < 0)
      $fatal(1, "%s:%0d: not a count: %s", path, line_number, word);
    return $rtoi(value);
  endfunction

  // offsets of the PFD and pump's transfers, one value per offset
  task automatic offset_row(input int line_number);
    if (transfer_points == 0)
      $fatal(1, "%s:%0d: %s before transfer_points", path, line_number, tokens[0]);
    if (token_count != transfer_points + 1)
      $fatal(1, "%s:%0d: %s needs %0d values, found %0d", path, line_number, tokens[0], transfer_points,
             token_count - 1);
    for (int i = 0; i < transfer_points; i++) begin
      offset_table[i] = number(tokens[i + 1], line_number);
      if (i > 0 && offset_table[i] <= offset_table[i - 1])
        $fatal(1, "%s:%0d: transfer offsets must rise", path, line_number);
    end
  endtask

  // held vctrl and DC currents, one value per transfer
  task automatic transfer_row(input int line_number, input int kind);
    if (transfers == 0)
      $fatal(1, "%s:%0d: %s before transfers", path, line_number, tokens[0]);
    if (token_count != transfers + 1)
      $fatal(1, "%s:%0d: %s needs %0d values, found %0d", path, line_number, tokens[0], transfers,
             token_count - 1);
    for (int k = 0; k < transfers; k++) begin
      case (kind)
        0: begin
          transfer_vctrl[k] = number(tokens[k + 1], line_number);
          if (k > 0 && transfer_vctrl[k] <= transfer_vctrl[k - 1])
            $fatal(1, "%s:%0d: transfer vctrl must rise", path, line_number);
        end
        1: transfer_iup_a[k] = number(tokens[k + 1], line_number);
        2: transfer_idn_a[k] = number(tokens[k + 1], line_number);
      endcase
    end
  endtask

  // transfer index and its net charge at every offset
  task automatic charge_row(input int line_number);
    int k;
    if (transfers == 0 || transfer_points == 0)
      $fatal(1, "%s:%0d: %s before transfers and transfer_points", path, line_number, tokens[0]);
    if (token_count != transfer_points + 2)
      $fatal(1, "%s:%0d: %s needs an index and %0d values, found %0d items", path, line_number,
             tokens[0], transfer_points, token_count - 1);
    k = whole(tokens[1], line_number);
    if (k >= transfers)
      $fatal(1, "%s:%0d: transfer %0d outside 0..%0d", path, line_number, k, transfers - 1);
    if (seen_charges[k])
      $fatal(1, "%s:%0d: %s %0d given twice", path, line_number, tokens[0], k);
    seen_charges[k] = 1;
    for (int i = 0; i < transfer_points; i++)
      charge_table[k][i] = number(tokens[i + 2], line_number);
  endtask

  // one value after the key
  function automatic real scalar(input int line_number);
    if (token_count != 2)
      $fatal(1, "%s:%0d: %s takes one value, found %0d", path, line_number, tokens[0], token_count - 1);
    return number(tokens[1], line_number);
  endfunction

  // band index and one value per vctrl point
  task automatic table_row(input int line_number, input int kind);
    int band;
    if (points == 0 || bands == 0)
      $fatal(1, "%s:%0d: %s before bands and points", path, line_number, tokens[0]);
    if (token_count != points + 2)
      $fatal(1, "%s:%0d: %s needs a band and %0d values, found %0d items", path, line_number,
             tokens[0], points, token_count - 1);
    band = whole(tokens[1], line_number);
    if (band >= bands)
      $fatal(1, "%s:%0d: band %0d outside 0..%0d", path, line_number, band, bands - 1);
    if (seen_row[kind][band])
      $fatal(1, "%s:%0d: %s %0d given twice", path, line_number, tokens[0], band);
    seen_row[kind][band] = 1;
    for (int i = 0; i < points; i++) begin
      case (kind)
        0: freq_table[band][i] = number(tokens[i + 2], line_number);
        1: iup_table[band][i] = number(tokens[i + 2], line_number);
        2: idn_table[band][i] = number(tokens[i + 2], line_number);
      endcase
    end
  endtask

  task automatic read_fit;
    int fd, line_number, index, count;
    string line, key;

    key_names = '{"corner", "vdd", "vmid", "fref", "r_ohm", "c1_f", "c2_f", "cnode_f", "preset_ohm",
                  "pfd_reset_s", "div_delay_s", "bands", "points", "vctrl", "transfers", "transfer_points",
                  "transfer_vctrl", "transfer_iup_a", "transfer_idn_a", "transfer_offset_s"};
    if (!$value$plusargs("fit=%s", path)) $fatal(1, "no +fit=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open fit file %s", path);
    bands = 0;
    points = 0;
    transfers = 0;
    transfer_points = 0;
    line_number = 0;

    while ($fgets(line, fd)) begin
      line_number++;
      split(line);
      if (token_count == 0 || tokens[0][0] == "#") continue;
      key = tokens[0];
      index = 0;
      while (index < KEYS && key_names[index] != key) index++;
      if (index < KEYS) begin
        if (seen[index]) $fatal(1, "%s:%0d: %s given twice", path, line_number, key);
        seen[index] = 1;
      end

      if (key == "corner") begin
        if (token_count != 2) $fatal(1, "%s:%0d: corner takes one name", path, line_number);
        corner = tokens[1];
      end
      else if (key == "vdd") vdd = scalar(line_number);
      else if (key == "vmid") vmid = scalar(line_number);
      else if (key == "fref") fref = scalar(line_number);
      else if (key == "r_ohm") r_ohm = scalar(line_number);
      else if (key == "c1_f") c1_f = scalar(line_number);
      else if (key == "c2_f") c2_f = scalar(line_number);
      else if (key == "cnode_f") cnode_f = scalar(line_number);
      else if (key == "preset_ohm") preset_ohm = scalar(line_number);
      else if (key == "pfd_reset_s") pfd_reset_s = scalar(line_number);
      else if (key == "div_delay_s") div_delay_s = scalar(line_number);
      else if (key == "bands") begin
        if (token_count != 2) $fatal(1, "%s:%0d: bands takes one value", path, line_number);
        bands = whole(tokens[1], line_number);
        if (bands != MAX_BANDS) $fatal(1, "%s:%0d: the band code has 3 bits, so bands must be 8", path, line_number);
      end
      else if (key == "points") begin
        if (token_count != 2) $fatal(1, "%s:%0d: points takes one value", path, line_number);
        points = whole(tokens[1], line_number);
        if (points < 2 || points > MAX_POINTS) $fatal(1, "%s:%0d: points must be 2..%0d", path, line_number, MAX_POINTS);
      end
      else if (key == "vctrl") begin
        if (points == 0) $fatal(1, "%s:%0d: vctrl before points", path, line_number);
        if (token_count != points + 1)
          $fatal(1, "%s:%0d: vctrl needs %0d values, found %0d", path, line_number, points, token_count - 1);
        for (int i = 0; i < points; i++) begin
          vx[i] = number(tokens[i + 1], line_number);
          if (i > 0 && vx[i] <= vx[i - 1]) $fatal(1, "%s:%0d: vctrl points must rise", path, line_number);
        end
      end
      else if (key == "transfers") begin
        if (token_count != 2) $fatal(1, "%s:%0d: transfers takes one value", path, line_number);
        transfers = whole(tokens[1], line_number);
        if (transfers < 1 || transfers > MAX_TRANSFERS)
          $fatal(1, "%s:%0d: transfers must be 1..%0d", path, line_number, MAX_TRANSFERS);
      end
      else if (key == "transfer_vctrl") transfer_row(line_number, 0);
      else if (key == "transfer_iup_a") transfer_row(line_number, 1);
      else if (key == "transfer_idn_a") transfer_row(line_number, 2);
      else if (key == "transfer_points") begin
        if (token_count != 2) $fatal(1, "%s:%0d: transfer_points takes one value", path, line_number);
        transfer_points = whole(tokens[1], line_number);
        if (transfer_points < 2 || transfer_points > MAX_OFFSETS)
          $fatal(1, "%s:%0d: transfer_points must be 2..%0d", path, line_number, MAX_OFFSETS);
      end
      else if (key == "transfer_offset_s") offset_row(line_number);
      else if (key == "transfer_charge_c") charge_row(line_number);
      else if (key == "freq") table_row(line_number, 0);
      else if (key == "iup") table_row(line_number, 1);
      else if (key == "idn") table_row(line_number, 2);
      else $fatal(1, "%s:%0d: unknown key %s", path, line_number, key);
    end
    $fclose(fd);

    for (int i = 0; i < KEYS; i++)
      if (!seen[i]) $fatal(1, "%s: missing key %s", path, key_names[i]);
    // a band may be left out of every table, and is then refused where it is used
    count = 0;
    for (int b = 0; b < bands; b++) begin
      measured[b] = seen_row[0][b] || seen_row[1][b] || seen_row[2][b];
      if (measured[b]) count++;
      if (measured[b] && !seen_row[0][b]) $fatal(1, "%s: missing freq %0d", path, b);
      if (measured[b] && !seen_row[1][b]) $fatal(1, "%s: missing iup %0d", path, b);
      if (measured[b] && !seen_row[2][b]) $fatal(1, "%s: missing idn %0d", path, b);
    end
    if (count == 0) $fatal(1, "%s: no band rows", path);
    if (vdd <= 0 || r_ohm <= 0 || c1_f <= 0 || c2_f <= 0 || cnode_f < 0 || preset_ohm <= 0 || fref <= 0
        || pfd_reset_s <= 0 || div_delay_s < 0)
      $fatal(1, "%s: vdd, fref, r_ohm, c1_f, c2_f, preset_ohm and pfd_reset_s must be positive", path);
    for (int k = 0; k < transfers; k++) begin
      if (!seen_charges[k]) $fatal(1, "%s: missing transfer_charge_c %0d", path, k);
      if (transfer_iup_a[k] <= 0 || transfer_idn_a[k] <= 0)
        $fatal(1, "%s: transfer_iup_a and transfer_idn_a must be positive", path);
    end
  endtask

  // linear in vctrl, clamped to 0..vdd, extrapolated from the end points
  function automatic real freq(input int band, input real v);
    real value;
    int i;
    check_band(band);
    if (v < 0) v = 0;
    if (v > vdd) v = vdd;
    i = segment(v);
    value = freq_table[band][i] + (freq_table[band][i + 1] - freq_table[band][i])
            * (v - vx[i]) / (vx[i + 1] - vx[i]);
    // floored at 10 MHz because extrapolation far below the window can reach zero,
    // while the band's base current keeps the ring running
    if (value < 1e7) value = 1e7;
    return value;
  endfunction

  function automatic real iup(input int band, input real v);
    return held(1, band, v);
  endfunction

  function automatic real idn(input int band, input real v);
    return held(2, band, v);
  endfunction

  // net charge of transfer k at an offset, extended past its end offsets at its DC currents
  function automatic real bench_charge(input int k, input real offset);
    int i;
    if (offset <= offset_table[0])
      return charge_table[k][0] + transfer_idn_a[k] * (offset - offset_table[0]);
    if (offset >= offset_table[transfer_points - 1])
      return charge_table[k][transfer_points - 1]
             + transfer_iup_a[k] * (offset - offset_table[transfer_points - 1]);
    i = 0;
    while (offset > offset_table[i + 1]) i++;
    return charge_table[k][i] + (charge_table[k][i + 1] - charge_table[k][i]) * (offset - offset_table[i])
           / (offset_table[i + 1] - offset_table[i]);
  endfunction

  // net charge of one comparison at the band and vctrl: the transfers' charge and DC currents
  // interpolated in vctrl (the outer transfer held past its vctrl, a single one held everywhere),
  // scaled by this pump's current against the bench's
  function automatic real charge(input int band, input real v, input real offset);
    int k = 0;
    real share = 0.0, q, bench_up, bench_down;
    if (transfers == 1) begin
      q = bench_charge(0, offset);
      if (offset >= 0) return q * iup(band, v) / transfer_iup_a[0];
      return q * idn(band, v) / transfer_idn_a[0];
    end
    if (v >= transfer_vctrl[transfers - 1]) begin
      k = transfers - 2;
      share = 1.0;
    end else if (v > transfer_vctrl[0]) begin
      while (v > transfer_vctrl[k + 1]) k++;
      share = (v - transfer_vctrl[k]) / (transfer_vctrl[k + 1] - transfer_vctrl[k]);
    end
    q = bench_charge(k, offset) + share * (bench_charge(k + 1, offset) - bench_charge(k, offset));
    bench_up = transfer_iup_a[k] + share * (transfer_iup_a[k + 1] - transfer_iup_a[k]);
    bench_down = transfer_idn_a[k] + share * (transfer_idn_a[k + 1] - transfer_idn_a[k]);
    if (offset >= 0) return q * iup(band, v) / bench_up;
    return q * idn(band, v) / bench_down;
  endfunction

  function automatic int segment(input real v);
    int i = 0;
    while (i < points - 2 && v > vx[i + 1]) i++;
    return i;
  endfunction

  function automatic void check_band(input int band);
    if (band < 0 || band >= bands || !measured[band])
      $fatal(1, "%s: band %0d is not in the fit", path, band);
  endfunction

  // interpolated inside the window, end values outside
  function automatic real held(input int kind, input int band, input real v);
    int i;
    real low, high;
    check_band(band);
    if (v <= vx[0]) i = 0;
    else if (v >= vx[points - 1]) i = points - 2;
    else i = segment(v);
    low = kind == 1 ? iup_table[band][i] : idn_table[band][i];
    high = kind == 1 ? iup_table[band][i + 1] : idn_table[band][i + 1];
    if (v <= vx[0]) return low;
    if (v >= vx[points - 1]) return high;
    return low + (high - low) * (v - vx[i]) / (vx[i + 1] - vx[i]);
  endfunction

  // loaded rises after every other block's start at time 0, so that a bench's band and swallow
  // plusargs are in place before the oscillator first reads the table
  initial begin
    read_fit();
    #0 loaded = 1;
  end
endmodule
