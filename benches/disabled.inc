* tester pins of a disabled transmitter: EN low, clock held low, lanes high, code 8
Ren VSS EN 1k
Rclk VSS CLK 50
Rlanea VDD LANE_A 50
Rlaneb VDD LANE_B 50
Rtrim0 VSS TRIM0 1k
Rtrim1 VSS TRIM1 1k
Rtrim2 VSS TRIM2 1k
Rtrim3 VDD TRIM3 1k
