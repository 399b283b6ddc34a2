"""lynpll loop model and measurements"""
