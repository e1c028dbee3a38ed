* DAC references, vrefn a quiet ground apart from vss
* Each comes through the share of the bank's network that one column sees when all 1024 columns
* switch alike: a 1 Ohm buffer with 1 nF of decoupling, so 1 kOhm into 1 pF, the same on both.
vrefp vrefp_buffer 0 {0.236+0}
rrefp vrefp_buffer vrefp 1k
xrefp_decoupling vrefp 0 cparasitic c=1p
vrefn vrefn_buffer 0 {0+0}
rrefn vrefn_buffer vrefn 1k
xrefn_decoupling vrefn 0 cparasitic c=1p
