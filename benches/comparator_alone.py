import resolve

if __name__ == "__main__":
    resolve.main(clock="bench")  # phi2 from bench inverters, not the clock generator
