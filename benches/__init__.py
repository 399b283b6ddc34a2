"""lynpll benches and the code that measures the blocks"""
