"""Soft-error glitch generation of standard cells, measured in ngspice."""

__version__ = "0.1.0"

TAU_ALPHA_PS = 5.0
TAU_BETA_PS = 1.0
LOAD_FF = 5.0
# a run with a receiver: the net between the struck output and the receiver, and the receiver's output load
RECEIVER_NET_FF = 2.0
RECEIVER_LOAD_FF = 2.0
STRIKE_DELAY_PS = 50.0
