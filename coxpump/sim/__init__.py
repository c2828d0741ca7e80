"""coxpump.sim"""
