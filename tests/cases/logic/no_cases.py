async def helper(dut):
    pass
