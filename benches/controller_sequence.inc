* Sleep requests of the controller bench, written by benches/controller_sequence.py
* (seed 20261226); bursts in unit periods and sleeps in ns: 18/10, 20/1000, 16/100
vrequest requestsource vss pwl(
+ 0 0
+ {50n + 18 * unit} 0
+ {51n + 18 * unit} {rail}
+ {60n + 20 * unit} {rail}
+ {61n + 20 * unit} 0
+ {60n + 40 * unit} 0
+ {61n + 40 * unit} {rail}
+ {1060n + 42 * unit} {rail}
+ {1061n + 42 * unit} 0
+ {1060n + 58 * unit} 0
+ {1061n + 58 * unit} {rail}
+ {1160n + 60 * unit} {rail}
+ {1161n + 60 * unit} 0
+ )
.csparam stop = {1160n + 76 * unit}
