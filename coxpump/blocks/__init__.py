"""coxpump.blocks"""
