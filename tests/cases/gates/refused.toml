# Netlists of this folder that zone-knit must refuse, each with a part of the message that
# its refusal must hold. They are kept out of signoff/gates.toml, since they have no views.

[DLATCH]
# a latch: the clocked stage X reaches its own gate through Q's inverter
message = "the stages driving Q, X form a loop (Q -> X -> Q) that holds 2 states at D=0, GATE=0: it is a latch or another sequential cell; zone-knit does not build sequential cells yet"

[EINV]
# a three-state inverter: with TE low neither network of Z conducts
message = "the pull-up and pull-down of Z are not complementary: neither conducts at A=0, TE=0 (so TE_N=1), so Z floats"

[DFF_TG]
# a flip-flop of transmission gates: the reader refuses it at its first pass gate
message = "XMN1 joins M and D through its channel, and both touch an nfet and a pfet: a pass gate or transmission gate, which zone-knit does not build yet"
