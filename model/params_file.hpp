// -----------------------------------------------------------------------------
// params_file.hpp -- loop parameters saved for replay
// -----------------------------------------------------------------------------
#pragma once

#include "params.hpp"

#include <string>

namespace scuclk::model {

// The measured parameters are written beside the bench's runs, so that the
// cases can be replayed on them without the block simulations. Loading a
// file that is short, garbled or fails check_parameters throws MeasureError
// or std::runtime_error.
void save_parameters(const LoopParams& params, const std::string& path);
LoopParams load_parameters(const std::string& path);

}  // namespace scuclk::model
