.subckt remtap_comparator avdd avss dvdd dvss vin tap clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q
xpreamp avdd avss vin tap outp outn vbn vbnc vbp vbpc vbnf vbnfc vbpf remtap_preamp
* preamp to latch wiring
cwirep outp avss 3f
cwiren outn avss 3f
xlatch avdd avss dvdd dvss clka outp outn q remtap_latch
.ends remtap_comparator
