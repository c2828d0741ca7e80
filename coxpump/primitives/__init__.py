"""coxpump.primitives"""
