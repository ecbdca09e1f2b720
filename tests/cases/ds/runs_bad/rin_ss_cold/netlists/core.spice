* core, extracted by Magic
.subckt core vcca gnd in outm outd vb3 vb4 nb_in vctl vped
.ends
