// GERCA model parameters: every one a plusarg with a stated default.
//
// The channel model (gerca.sv) and its bench (tb_gerca.sv) read their
// parameters through this package, so that both see the same value. A
// plusarg whose value is not a plain decimal number (e.g. +fn_hz=4.5e7x,
// +q=abc, +fn_hz with no value) stops the run with $fatal: a garbled
// setting never falls back to its default.
`timescale 1ps / 1fs
package gerca_params;

  // defaults of the channel model (typical corner, schematic)
  localparam real FN_HZ_DEFAULT  = 45e6;   // natural frequency of the input pole pair
  localparam real Q_DEFAULT      = 0.6;    // its quality factor
  localparam real ZT_OHM_DEFAULT = 2.6e3;  // midband differential transimpedance
  localparam real FP1_HZ_DEFAULT = 4e9;    // post-amplifier pole
  localparam real FP2_HZ_DEFAULT = 1e12;   // follower pole (1e12 and above: off)
  localparam real FHP_HZ_DEFAULT = 60e3;   // ALC high-pass corner
  localparam real VLIM_V_DEFAULT = 0.6;    // limit of the output's tanh compression
  localparam real DT_DEFAULT     = 0.1e-9; // fixed time step (s)

  // a pole at or above this frequency is left out of the model
  localparam real F_OFF_HZ = 1e12;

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

  function automatic real fn_hz();  return real_arg("fn_hz",  FN_HZ_DEFAULT);  endfunction
  function automatic real q();      return real_arg("q",      Q_DEFAULT);      endfunction
  function automatic real zt_ohm(); return real_arg("zt_ohm", ZT_OHM_DEFAULT); endfunction
  function automatic real fp1_hz(); return real_arg("fp1_hz", FP1_HZ_DEFAULT); endfunction
  function automatic real fp2_hz(); return real_arg("fp2_hz", FP2_HZ_DEFAULT); endfunction
  function automatic real fhp_hz(); return real_arg("fhp_hz", FHP_HZ_DEFAULT); endfunction
  function automatic real vlim_v(); return real_arg("vlim_v", VLIM_V_DEFAULT); endfunction
  function automatic real dt();     return real_arg("dt",     DT_DEFAULT);     endfunction

endpackage
