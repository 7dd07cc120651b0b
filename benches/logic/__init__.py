"""Tias logic bench: the RTL (rtl/) in Icarus under cocotb, closed around the model's plant."""
