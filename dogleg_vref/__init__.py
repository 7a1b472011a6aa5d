"""dogleg-vref measurement and trim tools"""
