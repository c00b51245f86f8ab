* Tian loop-gain probe: series voltage and shunt current injection at one break point
* A is the driving side, B the loaded side. Run 1 sets VZ's acmag to 1 and IZ's to 0, run 2 the reverse.
.subckt tian_probe A B
VZ B A dc 0 ac 1
IZ 0 A dc 0 ac 0
.ends tian_probe
