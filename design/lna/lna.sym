v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* lna.sym    Symbol of the wideband current-reuse LNA
* ============================================================================
*
* spice_primitive keeps xschem from expanding lna.sch into a testbench
* netlist, because sign-off supplies the cell to every deck.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -35 -60 -20 {}
L 4 -60 -20 -80 -5 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} 85 -55 0 0 0.2 0.2 {}
T {IN} -55 -27 0 0 0.2 0.2 {}
T {EN} -75 13 0 0 0.2 0.2 {}
T {OUT} 75 -7 0 1 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.2 0.2 {}
T {VSS} 5 43 0 0 0.2 0.2 {}
