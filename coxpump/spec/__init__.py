"""coxpump.spec"""
