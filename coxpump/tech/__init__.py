"""coxpump.tech"""
