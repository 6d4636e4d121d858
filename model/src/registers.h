// Register map of gladyn_ctrl
#pragma once

namespace gladyn::registers {

constexpr int kCtrl = 0x00;
constexpr int kChannelInt = 0x01;
constexpr int kChannelFrac = 0x02;
constexpr int kBand = 0x03;
constexpr int kBandCountLow = 0x04;
constexpr int kBandCountHigh = 0x05;
constexpr int kDtcGain = 0x06;
constexpr int kStatus = 0x07;
constexpr int kMonitorCount = 0x08;
constexpr int kMonitorFld = 0x09;
constexpr int kBiasWait = 0x0A;
constexpr int kBbpdTrim = 0x0B;
constexpr int kIpTable = 0x10;

constexpr int kCtrlEnable = 1 << 0;
constexpr int kCtrlStart = 1 << 1;
constexpr int kCtrlDapdEnable = 1 << 2;
constexpr int kCtrlLmsEnable = 1 << 3;
constexpr int kCtrlForceBand = 1 << 4;
constexpr int kCtrlPreset = 1 << 5;
constexpr int kCtrlTrimEnable = 1 << 6;
constexpr int kCtrlFldHoldShift = 8;

}  // namespace gladyn::registers
