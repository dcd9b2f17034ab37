* Sleep requests of the controller bench, written by benches/controller_sequence.py
* (seed 20261226); bursts in unit periods and sleeps in ns: 20/100, 20/1000, 24/10
vrequest requestsource vss pwl(
+ 0 0
+ {50n + 20 * unit} 0
+ {51n + 20 * unit} {rail}
+ {150n + 22 * unit} {rail}
+ {151n + 22 * unit} 0
+ {150n + 42 * unit} 0
+ {151n + 42 * unit} {rail}
+ {1150n + 44 * unit} {rail}
+ {1151n + 44 * unit} 0
+ {1150n + 68 * unit} 0
+ {1151n + 68 * unit} {rail}
+ {1160n + 70 * unit} {rail}
+ {1161n + 70 * unit} 0
+ )
.csparam stop = {1160n + 86 * unit}
