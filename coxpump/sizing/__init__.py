"""coxpump.sizing"""
