"""yermo-vband bench measurements"""
