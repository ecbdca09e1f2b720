// --------------------------------------------------------------------------
// gerca_params.sv: model parameters, plusargs with stated defaults
// --------------------------------------------------------------------------
`timescale 1ps / 1fs
package gerca_params;

  // defaults of the channel model (typical corner, schematic)
  localparam real FN_HZ_DEFAULT  = 45e6;    // natural frequency of the input pole pair
  localparam real Q_DEFAULT      = 0.6;     // its quality factor
  localparam real ZT_OHM_DEFAULT = 2.6e3;   // midband differential transimpedance
  localparam real FP1_HZ_DEFAULT = 4e9;     // post-amplifier pole
  localparam real FP2_HZ_DEFAULT = 1e12;    // follower pole (1e12 and above: off)
  localparam real FHP_HZ_DEFAULT = 60e3;    // ALC high-pass corner
  localparam real VLIM_V_DEFAULT = 0.6;     // limit of the output's tanh compression
  localparam real DT_DEFAULT     = 0.1e-9;  // fixed time step (s)

  // a pole at or above this frequency is left out of the model
  localparam real F_OFF_HZ = 1e12;

  // Stop the run on a plusarg that is not a plain decimal number (4.5e7x, abc,
  // no value): a garbled setting must never fall back to its default.
  // true when s is a plain decimal number: [+-] digits [. digits] [e [+-] digits]
  function automatic bit is_number(string s);
    int i = 0;
    int n = s.len();
    int digits = 0;
    int exp_digits = 0;
    if (n == 0) return 0;
    if (s[i] == "+" || s[i] == "-") i++;
    while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
    if (i < n && s[i] == ".") begin
      i++;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; exp_digits++; end
      if (exp_digits == 0) return 0;
    end
    return i == n;
  endfunction

  // true when s is a plain non-negative decimal integer
  function automatic bit is_count(string s);
    if (s.len() == 0) return 0;
    for (int i = 0; i < s.len(); i++)
      if (s[i] < "0" || s[i] > "9") return 0;
    return 1;
  endfunction

  // the text of +NAME=TEXT, or 0 when the plusarg is absent; +NAME without
  // a value is fatal
  function automatic bit text_arg(string name, output string text);
    text = "";
    if ($value$plusargs({name, "=%s"}, text)) return 1;
    // +NAME alone (no "=VALUE") is a garbled setting, never the default
    if ($value$plusargs({name, "%s"}, text) && text == "")
      $fatal(1, "plusarg +%s has no value", name);
    text = "";
    return 0;
  endfunction

  // +NAME=VALUE as a real, or dflt when absent
  function automatic real real_arg(string name, real dflt);
    string text;
    if (!text_arg(name, text)) return dflt;
    if (!is_number(text)) $fatal(1, "plusarg +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  // +NAME=VALUE as a non-negative integer, or dflt when absent
  function automatic int count_arg(string name, int dflt);
    string text;
    if (!text_arg(name, text)) return dflt;
    if (!is_count(text) || text.len() > 9)
      $fatal(1, "plusarg +%s=%s is not a count", name, text);
    return text.atoi();
  endfunction

  // +NAME=TEXT as a string, or dflt when absent
  function automatic string string_arg(string name, string dflt);
    string text;
    if (!text_arg(name, text)) return dflt;
    if (text == "") $fatal(1, "plusarg +%s= is empty", name);
    return text;
  endfunction

  // the model's plusargs, space-separated
  localparam string MODEL_ARGS = "fn_hz q zt_ohm fp1_hz fp2_hz fhp_hz vlim_v dt";

  // true when word is one of the space-separated words of list
  function automatic bit in_list(string word, string list);
    int from = 0;
    for (int i = 0; i <= list.len(); i++) begin
      if (i == list.len() || list[i] == " ") begin
        if (list.substr(from, i - 1) == word) return 1;
        from = i + 1;
      end
    end
    return 0;
  endfunction

  // Every plusarg on the command line must be one of MODEL_ARGS or of the
  // bench's own (bench_args, space-separated), or Verilator's +verilator+,
  // and none may be given twice: a misspelt name (+fn_Hz=90e6) would
  // otherwise leave its default in place unseen, and of a repeated one only
  // the first would count. Reads the command line from /proc/self/cmdline; a command
  // line that can't be read is fatal.
  function automatic void check_plusargs(string bench_args);
    int fd, c, n;
    string arg, name, seen;
    fd = $fopen("/proc/self/cmdline", "rb");
    if (fd == 0) $fatal(1, "cannot read the command line to check its plusargs");
    arg = "";
    seen = "";
    n = 0;
    c = $fgetc(fd);
    while (c != -1) begin
      if (c != 0) arg = {arg, string'(8'(c))};
      else begin
        if (n > 0 && arg.len() > 0 && arg[0] == "+" &&
            !(arg.len() >= 10 && arg.substr(0, 9) == "+verilator")) begin
          name = arg.substr(1, arg.len() - 1);
          for (int i = 1; i < arg.len(); i++)
            if (arg[i] == "=") begin name = arg.substr(1, i - 1); break; end
          if (!in_list(name, MODEL_ARGS) && !in_list(name, bench_args))
            $fatal(1, "unknown plusarg %s (the model's: %s; the bench's: %s)", arg, MODEL_ARGS, bench_args);
          if (in_list(name, seen)) $fatal(1, "plusarg +%s is given twice", name);
          seen = {seen, (seen.len() > 0) ? " " : "", name};
        end
        arg = "";
        n++;
      end
      c = $fgetc(fd);
    end
    $fclose(fd);
    if (n == 0) $fatal(1, "the command line read from /proc/self/cmdline is empty");
  endfunction

  function automatic real fn_hz();  return real_arg("fn_hz",  FN_HZ_DEFAULT);  endfunction
  function automatic real q();      return real_arg("q",      Q_DEFAULT);      endfunction
  function automatic real zt_ohm(); return real_arg("zt_ohm", ZT_OHM_DEFAULT); endfunction
  function automatic real fp1_hz(); return real_arg("fp1_hz", FP1_HZ_DEFAULT); endfunction
  function automatic real fp2_hz(); return real_arg("fp2_hz", FP2_HZ_DEFAULT); endfunction
  function automatic real fhp_hz(); return real_arg("fhp_hz", FHP_HZ_DEFAULT); endfunction
  function automatic real vlim_v(); return real_arg("vlim_v", VLIM_V_DEFAULT); endfunction
  function automatic real dt();     return real_arg("dt",     DT_DEFAULT);     endfunction

endpackage
