* DAC references, vrefn a quiet ground apart from vss
vrefp vrefp 0 {0.232+0}
vrefn vrefn 0 {0+0}
