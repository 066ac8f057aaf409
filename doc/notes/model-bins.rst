Device sizes outside the kit's model bins
=========================================

Three sizes have no model at some corner and stop ngspice with "could not find
a valid modelname" or a fatal parameter check: pfet_01v8 wider than about
1010 um, pfet_01v8 0.42/20 um at ss, and nfet_01v8_lvt narrower than 0.42 um.

Fix: wide devices are split into fingers of at most 600 um, long narrow
devices are at most 8 um long, and no lvt NMOS is narrower than 0.42 um.

Each error was met in ngspice runs of the schematic while designing.
