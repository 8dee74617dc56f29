import cocotb


@cocotb.test()
async def first(dut):
    pass


@cocotb.test()
async def second(dut):
    pass


# @cocotb.test() in a comment is no case
@cocotb.test()
async def third(dut):
    pass
