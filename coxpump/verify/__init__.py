"""coxpump.verify"""
