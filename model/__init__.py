"""Real-number model of the row and its characterisation"""
