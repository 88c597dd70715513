"""ourea-rx lane benches, channel and measurements"""
